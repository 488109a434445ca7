# Follower quiescent current

The source followers in cc_pushpull run class AB at a quiescent current Iq per unit. Iq is set in cc_input by the battery sources XPB and XNB, which carry 1 uA each (copies of PREF and of one finger of the reference in cc_bias) into the four replica units of one follower pair. With X resting at IN, every follower unit then carries a quarter of that, 0.25 uA.

## Iq now 0.25 uA

Iq was halved from 0.5 uA to 0.25 uA together with the balance of the battery currents (see the note on the battery balance), to bring the 20 uA offset under its row. The record of the change:

| Iq per unit | Offset, 30 samples, -20 C / 110 C (mean, sigma, worst of mean +- 3 sigma) | delay20 at tt | delay200 at tt | Core power at tt |
|---|---|---|---|---|
| 0.5 uA, first cut | -0.23 uA, 0.38 uA, -1.38 uA / -0.31 uA, 0.39 uA, -1.46 uA (schematic) | 3.81 ns (schematic) | 1.93 ns (schematic) | 112.8 uW (schematic) |
| 0.25 uA, balanced battery | -0.09 uA, 0.13 uA, -0.49 uA / -0.05 uA, 0.12 uA, -0.40 uA (extracted) | 3.80 ns (schematic) | 1.93 ns (schematic) | 107.7 uW (schematic and extracted) |

- The offsets of the first cut are from the note on the input offset; the new ones from `signoff sim signoff/spordel.toml offset20 --samples 30 -j 3` with the drawn core extracted.
- The delays are from the first sweep (delay20, record of the Iq attempt) and the note on the input loop (delay200) for 0.5 uA, and from the project's own copy in the run of the loop attempts for 0.25 uA (`python3 tools/loop_attempts.py`, schematic; see the note on the input loop). The 20 uA delay did not grow, because the balanced battery also moved X back onto inv1's trip.
- The power is from the power bench at tt (see the note on the input offset).
- Measured Iq at tt and zero input is 0.34 uA per unit, the mean of the two 20 uA range units, from the same attempt run.

Delay at every corner on the extracted core is in the README's results table.

## First sizing

We kept Iq at 0.5 uA per unit in the first cut. It gives the shortest 20 uA range delay of the first sweep at every corner (record of the Iq attempt), the loop peaks by less than 1 dB wherever it is closed, and its 200 uA range delay is within 0.2 ns of the fastest point of the sweep at every corner. The cost is offset, which grows with Iq, and the 20 uA offset row is still unmet (see the note "Input offset on the 20 uA range").

## What Iq trades

- A smaller Iq lowers the follower gm at rest, so a given input current moves X further. A trip difference between the input inverter and inv1 then costs less input current, and the followers need less gate drive, which leaves more headroom at ss_cold.
- A larger Iq turns every millivolt of trip error into more input current (about 2 Iq/(n UT) per volt) and uses up headroom at ss_cold.
- A first estimate had the 200 uA range settling too slowly below 0.5 uA at ss_hot. That does not show in the first sweep (2.91 ns at 0.25 uA and 2.96 ns at 0.5 uA at ss_hot). The lower bound comes from the 20 uA range instead, whose delay is 0.1 ns to 0.65 ns longer at 0.25 uA than at 0.5 uA.
- With the compensation in cc_input the damping falls only a little at a large Iq. On the 20 uA range the peaking at ff_hot rises from 0.43 dB at 0.5 uA to 0.81 dB at 2 uA, and nowhere where the loop is closed does it reach 1.1 dB.

## Sweep

The sweep of Iq from 0.25 uA to 2 uA per unit, with its two runs (the first cut at 0145d5e and today's battery at 132b609), its battery sizes and its figures, is kept in the record of the Iq attempt, because it is also the first of the three attempts at the slow-corner loop. No Iq of the sweep closes the loop over full scale at ss_cold.

## Offset with mismatch

Offset scales with the follower gm, so the mismatch part should fall with Iq as the systematic part does. We checked it with ten mismatch samples at tt and 110 C, on the project as committed in 0145d5e and on a copy of it with XPB and XNB at the 0.25 uA sizes of the first sweep (`signoff sim signoff/spordel.toml offset20 --corner tt --samples 10 --at temp=110 -j 2`, schematic, the same seeds in both).

| Iq per unit | Mean | Sigma | Mean minus 3 sigma |
|---|---|---|---|
| 0.25 uA | -0.259 uA | 0.285 uA | -1.11 uA |
| 0.5 uA | -0.423 uA | 0.509 uA | -1.95 uA |

With the same seeds the sigma falls to 0.56 of its value at 0.5 uA and the mean to 0.61. Ten samples are too few for the row, but the ratio is clear. Halving Iq removes about 40 % of the offset and still leaves the row above 1 uA, so it does not replace the sizing work on the input inverter and inv1. It is worth weighing together with that work, at the cost in 20 uA delay that the sweep shows.
