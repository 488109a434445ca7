# Loop bench operating point with changed followers

The loop bench finds each operating point by Newton iteration from the default start, with the transient fallback switched off (see the note "Input loop"). With the core as committed (schematic) that converges at every corner. Two copies made for the attempts at the slow corners did not:

- the NMOS followers with their bodies on IN (copy body_in), at ss_cold on the 200 uA range, at zero input, the first point of the sweep;
- followers and replicas twice as wide with the input inverter as committed, at ss_cold on the 20 uA range, at +0.2 FS. This was a step of the search for the balanced inverter ratio and is not one of the recorded copies.

In both runs ngspice reported that gmin stepping and source stepping had failed, the bench printed no figure for that range, and the row could not be judged.

- Cause: the start is every node at 0 V, far from the balance of the loop, where IN and X sit near VDD/2. With a changed follower stage, the homotopy no longer reached that balance in the default iterations at the coldest corner. No circuit fault was found, because the same copy converges from mid-rail (below).
- Fix: the copies add `.nodeset v(in)={vdd/2} v(xdut.xcore.x)={vdd/2}` to the loop bench, the start that the quiescent-current sweep already uses. With it both copies converge at every point. The copy of the project as committed gives the same figures with and without the nodeset (ss_cold, 20 uA range: open_points = 7, gn_margin_mv = 37.447, gp_margin_mv = 79.941 both ways), so the nodeset moves no figure.

The committed bench is unchanged, because the committed core does not need the nodeset. If a changed follower stage is adopted, the nodeset must go into bench/loop.sp with it.

Each figure of this note was run on the project as it stood when the figure was committed: 638a660 and ae257eb.
