# Follower quiescent current

The source followers in cc_pushpull run class AB at a quiescent current Iq per unit. Iq is set in cc_input by the battery sources XPB and XNB, which carry 1 uA each (copies of PREF and of one finger of the reference in cc_bias) into the four replica units of one follower pair. With X resting at IN, every follower unit then carries a quarter of that, 0.25 uA.

## Iq now 0.25 uA

Iq was halved from 0.5 uA to 0.25 uA together with the balance of the battery currents (see the note on the battery balance), to bring the 20 uA offset under its row. The record of the change:

| Iq per unit | Offset, 30 samples, -20 C / 110 C (mean, sigma, worst of mean +- 3 sigma) | delay20 at tt | delay200 at tt | Core power at tt |
|---|---|---|---|---|
| 0.5 uA, first cut | -0.23 uA, 0.38 uA, -1.38 uA / -0.31 uA, 0.39 uA, -1.46 uA (schematic) | 3.81 ns (schematic) | 1.93 ns (schematic) | 112.8 uW (schematic) |
| 0.25 uA, balanced battery | -0.09 uA, 0.13 uA, -0.49 uA / -0.05 uA, 0.12 uA, -0.40 uA (extracted) | 3.80 ns (schematic) | 1.93 ns (schematic) | 107.7 uW (schematic and extracted) |

- The offsets of the first cut are from the note on the input offset; the new ones from `signoff sim signoff/spordel.toml offset20 --samples 30 -j 3` with the drawn core extracted.
- The delays are from the sweep below (delay20) and the note on the input loop (delay200) for 0.5 uA, and from the drawn copy of the slow-corner loop attempts for 0.25 uA (`python3 tools/loop_attempts.py`, schematic; see the note on the input loop). The 20 uA delay did not grow, because the balanced battery also moved X back onto inv1's trip.
- The power is from the power bench at tt (see the note on the input offset).
- Measured Iq at tt and zero input is 0.34 uA per unit, the mean of the two 20 uA range units, from the same attempt run.

Delay at every corner on the extracted core is in the README's results table.

## First sizing

We kept Iq at 0.5 uA per unit in the first cut. It gives the shortest 20 uA range delay of the sweep at every corner, the loop peaks by less than 1 dB wherever it is closed, and its 200 uA range delay is within 0.2 ns of the fastest point of the sweep at every corner. The cost is offset, which grows with Iq, and the 20 uA offset row is still unmet (see the note "Input offset on the 20 uA range").

## What Iq trades

- A smaller Iq lowers the follower gm at rest, so a given input current moves X further. A trip difference between the input inverter and inv1 then costs less input current, and the followers need less gate drive, which leaves more headroom at ss_cold.
- A larger Iq turns every millivolt of trip error into more input current (about 2 Iq/(n UT) per volt) and uses up headroom at ss_cold.
- A first estimate had the 200 uA range settling too slowly below 0.5 uA at ss_hot. That does not show in the sweep (2.91 ns at 0.25 uA and 2.96 ns at 0.5 uA at ss_hot). The lower bound comes from the 20 uA range instead, whose delay is 0.1 ns to 0.65 ns longer at 0.25 uA than at 0.5 uA.
- With the compensation in cc_input the damping falls only a little at a large Iq. On the 20 uA range the peaking at ff_hot rises from 0.43 dB at 0.5 uA to 0.81 dB at 2 uA, and nowhere where the loop is closed does it reach 1.1 dB.

## Sweep

tools/iq_sweep.py copies the schematics and the benches, resizes XPB and XNB in the copy of cc_input, and runs every point with the corner settings of the sign-off configuration. The meter is the project's own (model/meter.py), with the windows of the delay20, delay200 and offset20 benches.

| Iq per unit | XPB | XNB |
|---|---|---|
| 0.25 uA | 4 um / 0.5 um, 1 finger | 1 um / 1 um |
| 0.5 uA (drawn) | 8 um / 0.5 um, 2 fingers | 2 um / 1 um |
| 1 uA | 16 um / 0.5 um, 4 fingers | 4 um / 1 um, 2 fingers |
| 2 uA | 32 um / 0.5 um, 8 fingers | 8 um / 1 um, 4 fingers |

At 0.25 uA XNB is narrower than NPREF, so it is a scaled copy rather than an exact one. The table below therefore also gives the measured Iq.

- Delay: the delay20 and delay200 decks at all five corners.
- Offset: the offset20 deck with typical models and no mismatch at -20 C, 27 C and 110 C, which is the systematic part.
- Loop: at 0, +-0.1 FS, +-0.2 FS, +-FS and +-1.8 FS in both ranges and at all five corners, an operating point and an AC run from the input current to GN. The peaking is the largest over the points where both follower gates still follow X (GN/X and GP/X of at least 0.5 at 1 kHz). A point where a gate has reached its rail is counted as open and left out.
- Iq is the mean of the two 20 uA range unit currents at zero input. The headroom margins are VDD - GN and GP at zero input.

A run or a measure that fails is printed as failed, and the script then exits non-zero. The figures below come from the schematic (estimated wire loads, no extraction) as committed in 0145d5e, produced by `python3 tools/iq_sweep.py --out` a run folder of its own in 27 minutes on two ngspice processes. `make iq-sweep` runs the same sweep into build/iq_sweep.

## Results

Worst over the five corners, with the corner where it occurs.

| Iq per unit | Iq measured at tt, ss_cold, ss_hot | delay20 | delay200 | Offset at -20 C | Offset at 27 C | Offset at 110 C | Peaking, 20 uA range | Peaking, 200 uA range |
|---|---|---|---|---|---|---|---|---|
| 0.25 uA | 0.30, 0.16, 0.25 uA | 6.22 ns, ss_cold | 3.06 ns, ss_cold | -0.138 uA | -0.179 uA | -0.163 uA | 0.50 dB, ff_cold | 1.07 dB, ff_hot |
| 0.5 uA | 0.55, 0.30, 0.49 uA | 6.09 ns, ss_cold | 3.24 ns, ss_cold | -0.182 uA | -0.243 uA | -0.257 uA | 0.46 dB, ff_cold | 0.90 dB, ff_cold |
| 1 uA | 1.04, 0.49, 0.91 uA | 6.32 ns, ss_cold | 3.79 ns, ss_cold | -0.274 uA | -0.363 uA | -0.418 uA | 0.65 dB, ff_cold | 0.91 dB, ff_cold |
| 2 uA | 1.95, 0.75, 1.64 uA | failed, ff_hot | failed, ff_hot | -0.365 uA | -0.500 uA | -0.614 uA | failed, ss_cold | failed, ss_cold |

The 20 uA range delay at each corner shows where 0.5 uA sits.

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

## Sweep on today's battery

The sweep's guard checked the battery sizes of the 0.5 uA design and stopped `make iq-sweep` at once after the battery was balanced. It now reads today's battery (XPB 4 um by 0.5 um, XNB 2 um by 1 um, drawn for 0.25 uA per unit) and scales both widths by 1, 2, 4 and 8. `make iq-sweep` at 132b609 (the schematic with the drawn wells as loads, without the wiring of the level shifter and driver, two ngspice processes) gave:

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

At 2 uA the loop at ss_cold is open even at zero input, so the sweep prints no peaking there and exits non-zero, as it must. The drawn 0.25 uA keeps the most headroom and the lowest systematic offset, and its 20 uA delay is within 0.03 ns of the fastest point. The count of open loop points does not fall at any Iq of the sweep.

## Offset with mismatch

Offset scales with the follower gm, so the mismatch part should fall with Iq as the systematic part does. We checked it with ten mismatch samples at tt and 110 C, on the project as committed in 0145d5e and on a copy of it with XPB and XNB at the 0.25 uA sizes above (`signoff sim signoff/spordel.toml offset20 --corner tt --samples 10 --at temp=110 -j 2`, schematic, the same seeds in both).

| Iq per unit | Mean | Sigma | Mean minus 3 sigma |
|---|---|---|---|
| 0.25 uA | -0.259 uA | 0.285 uA | -1.11 uA |
| 0.5 uA | -0.423 uA | 0.509 uA | -1.95 uA |

With the same seeds the sigma falls to 0.56 of its value at 0.5 uA and the mean to 0.61. Ten samples are too few for the row, but the ratio is clear. Halving Iq removes about 40 % of the offset and still leaves the row above 1 uA, so it does not replace the sizing work on the input inverter and inv1. It is worth weighing together with that work, at the cost in 20 uA delay shown above.

## Headroom at ss_cold

At ss_cold the loop is open at every non-zero point in both ranges for every Iq swept. GN rests 37 mV under VDD at 0.5 uA, where the battery sources need about 80 mV. A smaller Iq gives back 10 mV to 15 mV per halving, which is not enough. This is case DR3 of the design review, still open, and it needs more headroom for the followers than Iq alone can give.
