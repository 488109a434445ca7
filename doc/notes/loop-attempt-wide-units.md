# Record of the wide-units attempt

At ss_cold the follower gates reach their rails before full scale (note on the input loop, headroom at the slow corners). Widening the followers and the replicas together keeps Iq per unit and lowers the current density, so both gate-source voltages fall and GN and GP rest further from the rails. This attempt made every follower and replica unit two or five times as wide.

## Change

Each width is a copy of the project with these schematic changes and no other:

- Every follower unit of cc_pushpull (XFN0 to XFN9, XFP0 to XFP9) and every replica of cc_input (XRN1 to XRN4, XRP1 to XRP4) goes from 2 um by 0.13 um in two fingers to 4 um in four fingers, or to 10 um in ten fingers.
- The PMOS of the input inverter (XPI, 6 um) goes to 0.7 of its width, 4.2 um in the same four fingers, which balances the two gate margins at ss_cold. inv1's PMOS (XP1 of cc_inv, 3 um) goes to 2.1 um with it, so that inv1 still tracks the input inverter's trip.

## Runs

Both copies were made and run by tools/loop_attempts.py, here as `python3 tools/loop_attempts.py --out` into a run folder of its own (`make loop-attempts` runs the same into build/loop_attempts). The script archives the project at its current commit, patches the copy and runs `signoff sim signoff/spordel.toml --schematic -j 2` on it: the loop bench at ss_cold and ss_hot in both ranges, then delay20 and delay200 at tt. Every figure is from the schematic. Each copy starts the loop bench's operating points at mid-rail, because the bench found no operating point at zero input for some of the changed stages. The project's own copy, run the same way, shows that this moves no figure.

The IN capacitance is that of cc_input and cc_pushpull alone at tt. A second instance of both sits beside the chain with every pin but IN held at the chain's rest voltages, and an AC run gives the current into IN.

The commit of the copies was not recorded. The script prints it on its first line, but the figures were committed in adf1604 without it, with the remark that the copies predate the move of the hysteresis switches in a1c193d, which leaves the loop bench's operating points alone. The copies were therefore made from a commit between 638a660, which added the script, and 62d0c69, the last before a1c193d. Within that span the schematics differ only by the core's estimated wire loads, which 5e0b6e6 dropped, so whether the copies carry them is not known either. They also predate the well loads of the drawn core (note on the well loads), so no n-well load sits on IN or X in them.

## Figures

The project's own copy from the same run is given in the note on the input loop. Closed spans are in units of full scale on each side of zero, up to the first open point.

| Copy | ss_cold, each range | ss_hot, 20 uA range | ss_hot, 200 uA range | Margins at ss_cold, 20 uA range (VDD - GN / GP) | delay20 and delay200 at tt | IN capacitance, 20 uA range |
|---|---|---|---|---|---|---|
| 2x | closed -0.2 to +0.2 FS, 2 points open within FS | closed -FS to +0.2 FS, 1 open within FS | the same | 101 / 76 mV | 4.46 ns, 1.94 ns | 92.4 fF |
| 5x | closed -0.2 to +0.2 FS, 2 points open within FS | 1.06 dB, closed to +-1.8 FS | 0.19 dB, closed to +-1.8 FS | 123 / 103 mV | 4.87 ns, 2.09 ns | 170.5 fF |

## Outcome

Neither width closes the loop over full scale at ss_cold, where both stay open at +-FS, so the attempt leaves the loop_peaking row without a figure there.

- Twice the width gains span at both slow corners but closes neither. It adds 23 fF on IN and 17 % to the 20 uA delay at tt.
- Five times the width closes ss_hot in both ranges up to +-1.8 FS, with 1.06 dB and 0.19 dB of peaking. It adds about 100 fF on IN and 28 % to the 20 uA delay at tt.

Neither copy was adopted, because neither meets the row at both slow corners, and so the other rows were not run on them (`tools/loop_attempts.py --rows` was not run for this record). The five times wider units together with the body on IN come nearest at ss_cold (record of the body-on-IN attempt).
