# Input offset on the 20 uA range

The offset_20u row missed the specification's 1 uA in the first cut and is now met with the drawn core (second attempt below). The first whole run (`signoff run signoff/spordel.toml`, 30 mismatch samples at tt) gave these figures.

| Temperature | Mean | Sigma | Mean minus 3 sigma |
|---|---|---|---|
| -20 C | -0.163 uA | 0.315 uA | -1.108 uA |
| 110 C | -0.225 uA | 0.317 uA | -1.177 uA |

Both parts are over their budgets of 0.20 uA systematic and 0.18 uA sigma, which add up to 0.74 uA at three sigma.

## Where the offset comes from

X rests at the input inverter's trip point and inv1 switches at its own. A trip difference of one millivolt between the two has to be made up by moving X, which the loop does by drawing current through the followers. At Iq of 0.5 uA per unit the two followers give about 30 uS, so every millivolt of trip mismatch is about 30 nA at the input. The input inverter and inv1 use short devices (L = 0.2 um) and inv1's NMOS has only 0.2 um2 of gate, so a sigma near 10 mV between the two trips is expected, which is the sigma seen.

In that run the hysteresis current was also unequal. An operating point at tt showed 83 nA sunk from IN while GATE is low and 16 nA sourced while GATE is high, where 40 nA each was intended, which shifts the mean of the trip points by about 33 nA. Source and sink are now equal at tt (see the note on hysteresis and input noise).

## First attempt, inv1 four times larger

inv1 (and therefore inv2, which uses the same cell) was given twice the width and twice the length (NMOS 2 um by 0.4 um, PMOS 6 um by 0.4 um), with the input inverter unchanged. Ten samples per temperature (`signoff sim signoff/spordel.toml offset20 --samples 10` on a copy of the project) gave:

- sigma 0.26 uA at 110 C against 0.37 uA for the same ten seeds before,
- a mean of about +0.9 uA, because inv1 no longer has the same length as the input inverter and its trip moved away from the rest of X, and one sample at -20 C never tripped inside the +-1.5 uA ramp,
- delay20 at ss_cold of 10.1 ns against 3.9 ns, because X carries the larger inv1 gate.

The change was not kept.

## Figures after the hysteresis change

With the hysteresis at 200 nA each way, the figure sits at -1.46 uA at 110 C (mean -0.31 uA, sigma 0.39 uA) and -1.38 uA at -20 C (mean -0.23 uA, sigma 0.38 uA). One sample (the first seed) trips near -1.3 uA, outside the old ramp of +-1.5 uA once the hysteresis is added, and gave no figure. The offset bench now ramps over +-3 uA at 6 nA/ns, so every sample is measured and that sample enters the statistic (`signoff sim signoff/spordel.toml offset20`, schematic).

## Second attempt, balanced battery and half the Iq

The cause that the first attempt did not reach was the battery. XPB and XNB were meant to carry the same current and differed by a quarter (see the note on the battery balance), and the difference flowed into X through the input inverter's output resistance, so X rested away from inv1's trip. Every NMOS mirror of cc_bias and the battery is now built from one finger unit, the reference is cascoded, and the battery carries 1 uA, so Iq is 0.25 uA per follower unit. The input inverter and inv1 keep their sizes (L = 0.2 um in both), so they still sit side by side with equal lengths.

Thirty fixed-seed samples per temperature at tt, drawn core extracted, with the hysteresis switches on the rail side of their sources (see the note on the hysteresis switch kick) and the offset deck's former time step (see the note on the bench time step), from `signoff sim signoff/spordel.toml offset20 --samples 30 -j 3`:

| Temperature | Mean | Sigma | Mean minus 3 sigma | Mean plus 3 sigma |
|---|---|---|---|---|
| -20 C | -0.091 uA | 0.131 uA | -0.485 uA | +0.303 uA |
| 110 C | -0.051 uA | 0.118 uA | -0.404 uA | +0.301 uA |

The row is met at both temperatures, with the worst figure of -0.485 uA under the 0.74 uA of the budgets. The mean is within the 0.20 uA systematic budget and the sigma within the 0.18 uA. The same run before the hysteresis switches were moved gave -0.514 uA at -20 C (mean -0.041 uA, sigma 0.158 uA) and -0.446 uA at 110 C. The stretch row (0.4 uA) is still missed, by -0.485 uA at -20 C and -0.404 uA at 110 C.

## Core power beside each attempt

The power bench at tt (+1 uA into IN, the whole VDD current, the 10 uA bias current included):

| Design | Core power at tt | Run |
|---|---|---|
| First cut | 112.8 uW | `signoff sim signoff/spordel.toml power --corner tt` on the first cut as landed, schematic |
| First attempt, inv1 four times larger | 167.0 uW | the same command on a copy of the first cut with cc_inv's XP1 at 6 um by 0.4 um and XN1 at 2 um by 0.4 um, schematic |
| Second attempt (now) | 107.7 uW | the same command on the project, with the schematic (`--schematic`) and with the drawn core extracted, which agree to the digit at DC |

Most of the power is crowbar current of the input inverter and inv1 at their trip points. The first attempt grew inv1 and inv2 and their crowbar current with them. The second attempt lowers the follower and battery currents, which were a small part.

## What is left

The stretch row of 0.4 uA would need a lower sigma still. That needs the input inverter and inv1 to grow together, with equal lengths, which adds capacitance on IN and X and crowbar current, as the first attempt showed for inv1 alone. The 1 uA row does not need it, so it was not tried.

Each figure of this note was run on the project as it stood when the figure was committed: a3e8ced for the first run and the first attempt, 0145d5e for the figures after the hysteresis change, and fb567e3 and 2a771f0 for the second attempt and the power.
