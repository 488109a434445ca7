# Input offset on the 20 uA range

The offset_20u row misses the specification's 1 uA on the schematic. The first whole run (`signoff run signoff/spordel.toml`, 30 mismatch samples at tt) gave these figures.

| Temperature | Mean | Sigma | Mean minus 3 sigma |
|---|---|---|---|
| -20 C | -0.163 uA | 0.315 uA | -1.108 uA |
| 110 C | -0.225 uA | 0.317 uA | -1.177 uA |

Both parts are over their budgets in the architecture (0.20 uA systematic, 0.18 uA sigma).

## Where the offset comes from

X rests at the input inverter's trip point and inv1 switches at its own. A trip difference of one millivolt between the two has to be made up by moving X, which the loop does by drawing current through the followers. At Iq of 0.5 uA per unit the two followers give about 30 uS, so every millivolt of trip mismatch is about 30 nA at the input. The input inverter and inv1 use short devices (L = 0.2 um) and inv1's NMOS has only 0.2 um2 of gate, so a sigma near 10 mV between the two trips is expected, which is the sigma seen.

In that run the hysteresis current was also unequal. An operating point at tt showed 83 nA sunk from IN while GATE is low and 16 nA sourced while GATE is high, where 40 nA each was intended, which shifts the mean of the trip points by about 33 nA. Source and sink are now equal at tt (see the note on hysteresis and input noise).

## First attempt, inv1 four times larger

inv1 (and therefore inv2, which uses the same cell) was given twice the width and twice the length (NMOS 2 um by 0.4 um, PMOS 6 um by 0.4 um), with the input inverter unchanged. Ten samples per temperature (`signoff sim signoff/spordel.toml offset20 --samples 10` on a copy of the project) gave:

- sigma 0.26 uA at 110 C against 0.37 uA for the same ten seeds before,
- a mean of about +0.9 uA, because inv1 no longer has the same length as the input inverter and its trip moved away from the rest of X, and one sample at -20 C never tripped inside the +-1.5 uA ramp,
- delay20 at ss_cold of 10.1 ns against 3.9 ns, because X carries the larger inv1 gate.

The change was not kept.

## Current figures

With the hysteresis at 200 nA each way, the figure sits at -1.46 uA at 110 C (mean -0.31 uA, sigma 0.39 uA) and -1.38 uA at -20 C (mean -0.23 uA, sigma 0.38 uA). One sample (the first seed) trips near -1.3 uA, outside the old ramp of +-1.5 uA once the hysteresis is added, and gave no figure. The offset bench now ramps over +-3 uA at 6 nA/ns, so every sample is measured and that sample enters the statistic (`signoff sim signoff/spordel.toml offset20`, schematic).

## Next step

The mismatch can only come down if the input inverter and inv1 grow together, with equal lengths, and the input inverter then adds capacitance on IN, which has its own budget. A lower follower current would also help, since every millivolt of trip error costs current in proportion to Iq (see the note on the follower quiescent current). Until then the row stands unmet in the pending list with the figure above.
