# Record of the Iq attempt

The headroom of the follower gates at ss_cold depends on the quiescent current per follower unit, Iq, which the battery sources XPB and XNB of cc_input set (note on the follower quiescent current). A smaller Iq needs less gate drive, so GN and GP rest further from the rails. This attempt swept Iq from 0.25 uA to 2 uA per unit to see whether any value closes the input loop over full scale at ss_cold.

## Change

tools/iq_sweep.py copies the schematics and the benches, resizes XPB and XNB in the copy of cc_input and runs every point with the corner settings of the sign-off configuration. Nothing else in the copy changes. The meter is the project's own (model/meter.py), with the windows of the delay20, delay200 and offset20 benches.

- Delay: the delay20 and delay200 decks at all five corners.
- Offset: the offset20 deck with typical models and no mismatch at -20 C, 27 C and 110 C, which is the systematic part.
- Loop: at 0, +-0.1 FS, +-0.2 FS, +-FS and +-1.8 FS in both ranges and at all five corners, an operating point and an AC run from the input current to GN. The peaking is the largest over the points where both follower gates still follow X (GN/X and GP/X of at least 0.5 at 1 kHz). A point where a gate has reached its rail is counted as open and left out.
- Iq is the mean of the two 20 uA range unit currents at zero input. The headroom margins are VDD - GN and GP at zero input.

A run or a measure that fails is printed as failed, and the script then exits non-zero. `make iq-sweep` runs the sweep into build/iq_sweep.

## First sweep

The first sweep ran on the schematics as committed in 0145d5e, the first cut with Iq at 0.5 uA, with estimated wire loads and no extraction. It was run as `python3 tools/iq_sweep.py --out` into a run folder of its own and took 27 minutes on two ngspice processes. The script and these figures were committed together in 0074901.

| Iq per unit | XPB | XNB |
|---|---|---|
| 0.25 uA | 4 um / 0.5 um, 1 finger | 1 um / 1 um |
| 0.5 uA (first cut) | 8 um / 0.5 um, 2 fingers | 2 um / 1 um |
| 1 uA | 16 um / 0.5 um, 4 fingers | 4 um / 1 um, 2 fingers |
| 2 uA | 32 um / 0.5 um, 8 fingers | 8 um / 1 um, 4 fingers |

At 0.25 uA XNB is narrower than NPREF, so it is a scaled copy rather than an exact one, and the tables give the measured Iq as well.

Worst over the five corners, with the corner where it occurs:

| Iq per unit | Iq measured at tt, ss_cold, ss_hot | delay20 | delay200 | Offset at -20 C | Offset at 27 C | Offset at 110 C | Peaking, 20 uA range | Peaking, 200 uA range |
|---|---|---|---|---|---|---|---|---|
| 0.25 uA | 0.30, 0.16, 0.25 uA | 6.22 ns, ss_cold | 3.06 ns, ss_cold | -0.138 uA | -0.179 uA | -0.163 uA | 0.50 dB, ff_cold | 1.07 dB, ff_hot |
| 0.5 uA | 0.55, 0.30, 0.49 uA | 6.09 ns, ss_cold | 3.24 ns, ss_cold | -0.182 uA | -0.243 uA | -0.257 uA | 0.46 dB, ff_cold | 0.90 dB, ff_cold |
| 1 uA | 1.04, 0.49, 0.91 uA | 6.32 ns, ss_cold | 3.79 ns, ss_cold | -0.274 uA | -0.363 uA | -0.418 uA | 0.65 dB, ff_cold | 0.91 dB, ff_cold |
| 2 uA | 1.95, 0.75, 1.64 uA | failed, ff_hot | failed, ff_hot | -0.365 uA | -0.500 uA | -0.614 uA | failed, ss_cold | failed, ss_cold |

The 20 uA range delay at each corner:

| Iq per unit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 0.25 uA | 4.27 ns | 6.22 ns | 5.89 ns | 3.23 ns | 3.65 ns |
| 0.5 uA | 3.81 ns | 6.09 ns | 5.25 ns | 3.02 ns | 3.54 ns |
| 1 uA | 4.27 ns | 6.32 ns | 5.28 ns | 3.77 ns | 4.64 ns |
| 2 uA | 5.98 ns | 6.94 ns | 6.05 ns | 12.63 ns | failed |

Headroom at ss_cold, zero input, with the open loop points out of the nine per range:

| Iq per unit | VDD - GN | GP | Open points, 20 uA range | Open points, 200 uA range |
|---|---|---|---|---|
| 0.25 uA | 52 mV | 106 mV | 8 | 8 |
| 0.5 uA | 37 mV | 80 mV | 8 | 8 |
| 1 uA | 25 mV | 61 mV | 8 | 8 |
| 2 uA | 16 mV | 43 mV | 9 | 9 |

The failures at 2 uA are the design's, not the sweep's:

- At ff_hot GATE rises at the first positive step and then stays high through every negative step, in both ranges. The measured Iq there is 3.1 uA per unit. The likely cause is the offset, which grows with Iq at every temperature of the sweep, but we did not take it apart.
- At ss_cold the loop is open at every point, zero input included, so there is no peaking figure.
- The 20 uA delay at ff_cold is 12.6 ns, close to the 15 ns row.

## Second sweep, on today's battery

Since the battery was balanced and Iq halved, the script reads today's battery (XPB 4 um by 0.5 um, XNB 2 um by 1 um, drawn for 0.25 uA per unit) and scales both widths by 1, 2, 4 and 8. `make iq-sweep` at 132b609 ran it on the schematic with the drawn wells as loads, without the wiring of the level shifter and driver, on two ngspice processes.

| Figure | Iq 0.25 uA (drawn) | Iq 0.5 uA | Iq 1 uA | Iq 2 uA |
|---|---|---|---|---|
| Iq per unit, tt / ss_cold / ss_hot | 0.34 / 0.22 / 0.30 uA | 0.64 / 0.36 / 0.57 uA | 1.17 / 0.60 / 1.04 uA | 2.19 / 0.87 / 1.86 uA |
| delay20, worst | 6.38 ns, ss_cold | 6.35 ns, ss_cold | 6.73 ns, ss_cold | 7.44 ns, ss_cold |
| delay200, worst | 3.25 ns, ss_cold | 3.49 ns, ss_cold | 4.27 ns, ss_cold | 5.36 ns, ss_cold |
| Systematic offset, tt, -20 C / 27 C / 110 C | -0.059 / -0.081 / -0.028 uA | -0.072 / -0.101 / -0.055 uA | -0.088 / -0.134 / -0.098 uA | -0.096 / -0.176 / -0.168 uA |
| Peaking, 20 uA range, worst where closed | 1.08 dB, ff_cold | 0.88 dB, ff_cold | 1.00 dB, ff_cold | failed: open at every point at ss_cold |
| Peaking, 200 uA range, worst where closed | 1.12 dB, tt | 1.24 dB, tt | 1.25 dB, ff_cold | failed: open at every point at ss_cold |
| Open loop points per range, of 45 | 15 | 15 | 15 | 16 |
| GN / GP margin at ss_cold | 65 / 73 mV | 35 / 70 mV | 28 / 45 mV | 14 / 34 mV |

At 2 uA the loop at ss_cold is open even at zero input, so the sweep prints no peaking there and exits non-zero, as it must.

## Outcome

No Iq in either sweep closes the loop over full scale at ss_cold, so the attempt leaves the loop_peaking row without a figure there.

- In the first sweep the loop at ss_cold is open at every non-zero point of both ranges for every Iq, and at 2 uA at zero input as well. Each halving of Iq gave back only 9 mV to 15 mV of GN margin, far short of what the battery sources need (note on the input loop).
- On today's battery the step from 0.5 uA to the drawn 0.25 uA gave back 30 mV at GN but 3 mV at GP, and the count of open loop points does not fall at any Iq.
- The drawn 0.25 uA keeps the most headroom and the lowest systematic offset of the second sweep, and its 20 uA delay is within 0.03 ns of the fastest point, so Iq stays where it is.

The headroom needed at ss_cold is more than Iq alone can give. This is DR3 of the design review, still open.
