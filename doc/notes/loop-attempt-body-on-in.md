# Record of the body-on-IN attempt

The NMOS followers carry their source on IN, about half the supply above their body on VSS, so the body effect raises their threshold and pushes GN towards VDD at ss_cold. The PMOS followers already have their bodies on IN. This attempt did the same for the NMOS side, with the NMOS followers in an isolated p-well tied to IN and the NMOS replicas in one tied to X, so that their thresholds drop by the body effect. An isolated p-well under the NMOS followers was part of the headroom change of the design review (review of the headroom change), and DR14 asks that any such variant carry its well as a load on IN.

## Change

The attempt is a copy of the project with these schematic changes and no other:

- The bodies of the NMOS followers of cc_pushpull (XFN0 to XFN9) go from VSS to IN, and those of the NMOS replicas of cc_input (XRN1 to XRN4) from VSS to X.
- Each well is sized as one row of its units with a dummy unit at each end inside its tap ring, and the script takes the capacitance of the kit's isolation-box model between the well at half the supply and its isolation at VDD, the largest of tt, ss_cold and ss_hot. That capacitance hangs from IN and from X to VDD, inside cc_pushpull and cc_input.
- The IN well gives 50 fF, and the load on IN is raised to the 75 fF of DR14. The script prints the X well's load as well, but that figure was not kept.

Two more copies show how far the idea reaches. They are not counted among the attempts against the row.

- The same with the PMOS of the input inverter (XPI) and of inv1 (XP1 of cc_inv) at 1.2 times their width.
- The same together with the five times wider units of the wide-units attempt, with both PMOS at 1.1 times their width.

## Runs

The copies were made and run by tools/loop_attempts.py, here as `python3 tools/loop_attempts.py --out` into a run folder of its own (`make loop-attempts` runs the same into build/loop_attempts), in the same run as the wide-units attempt and the project's own copy. The script archives the project at its current commit, patches the copy and runs `signoff sim signoff/spordel.toml --schematic -j 2` on it: the loop bench at ss_cold and ss_hot in both ranges, then delay20 and delay200 at tt. The loop bench's operating points start at mid-rail, as for the wide-units attempt. The IN capacitance comes from an AC run at tt on a second instance of cc_input and cc_pushpull held at the chain's rest voltages. Every figure is from the schematic.

The commit of the copies was not recorded. The script prints it on its first line, but the figures were committed in adf1604 without it, with the remark that the copies predate the move of the hysteresis switches in a1c193d, which leaves the loop bench's operating points alone. The copies were therefore made from a commit between 638a660, which added the script, and 62d0c69, the last before a1c193d. Within that span the schematics differ only by the core's estimated wire loads, which 5e0b6e6 dropped, so whether the copies carry them is not known either. They also predate the n-well loads of the drawn core on IN and X (note on the well loads).

## Figures

The project's own copy from the same run is given in the note on the input loop. Closed spans are in units of full scale on each side of zero, up to the first open point.

| Copy | ss_cold, each range | ss_hot, 20 uA range | ss_hot, 200 uA range | Margins at ss_cold, 20 uA range (VDD - GN / GP) | delay20 and delay200 at tt | IN capacitance, 20 uA range |
|---|---|---|---|---|---|---|
| body on IN | closed -0.2 to +0.1 FS, 3 points open within FS | closed -0.2 to +0.2 FS, 2 open within FS | the same | 98 / 87 mV | 4.23 ns, 2.06 ns | 151.9 fF |
| body on IN, inverter PMOS 1.2x (not counted) | closed -0.2 to +0.1 FS, 3 points open within FS | closed -0.2 to +0.2 FS, 2 open within FS | the same | 105 / 80 mV | 4.04 ns, 2.08 ns | 154.1 fF |
| body on IN and units 5x, inverter PMOS 1.1x (not counted) | closed -FS to +0.2 FS, 1 point open within FS | 3.38 dB, closed to +-1.8 FS | 2.28 dB, closed to +-1.8 FS | 137 / 138 mV | 5.50 ns, 2.58 ns | 417.9 fF |

## Outcome

The body on IN raises both margins at ss_cold but closes the loop only from -0.2 FS to +0.1 FS there, and ss_hot stays open at +-FS. The attempt leaves the loop_peaking row without a figure at either slow corner, while the IN capacitance more than doubles and the 20 uA delay at tt grows by 11 %. The wider inverter PMOS moves the margins apart and leaves every closed span as it was.

Together with the five times wider units the loop comes nearest at ss_cold, closed up to -FS and open only at +FS. Its ss_hot peaking of 3.38 dB breaks the 3 dB row, and its IN capacitance is six times that of the project's own copy.

None of the copies was adopted, because none meets the row at both slow corners, and so the other rows were not run on them (`tools/loop_attempts.py --rows` was not run for this record).
