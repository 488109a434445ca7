# Hysteresis and input noise

The comparator steers a hysteresis current into IN by the state of GATE (cc_bias, switched by AH, the restored copy of A). While GATE is high the current is sourced into IN, while GATE is low it is sunk, so a crossing must undo the current before the state can change back. The current is meant to be about ten times the rms input noise, so that noise cannot cross the comparator back on a slow ramp. Transient simulation is noiseless, so the noise itself comes from .noise, and the function bench adds a seeded random current of the same size on its slow crossing. Every figure here is an estimate from .noise on the schematic.

## Noise bench

The noise bench runs .noise at zero input with the current source IIN as the input. The output is taken at X1, the output of inv1. At zero input inv1 sits in its linear region (gain 14 to 28 from X over the corners), so X1 carries the noise of X as far as inv1 can follow it, plus the noise of inv1 itself. This is the signal that decides GATE. The noise at X alone is not limited by inv1 and would overstate the figure (23 nA instead of 15 nA at tt on the 20 uA range), while cutting it at the loop bandwidth would drop the noise of the devices on X that inv1 does see.

| Figure | Meaning |
|---|---|
| in_rms_na | rms noise at X1 from 1 kHz to 100 GHz, divided by the low-frequency transimpedance from IIN to X1 |
| in_source_na | Part of in_rms_na from the bench's 100 kOhm |
| in_density_pa | Input-referred density at 1 MHz |
| source_density_pa | Density of the 100 kOhm at 1 MHz, referred to the input |
| trrandom_1ns_na | rms of a Gaussian current held for 1 ns that gives X1 the same rms noise through the same transfer |
| inverter_gain | Low-frequency gain from X to X1 at zero input |
| transimpedance_kohm | Low-frequency transimpedance from IIN to X |

KLU returns wrong noise densities, so the deck keeps the sparse solver, and the log shows "Using SPARSE 1.3" for every analysis. The 100 kOhm is a check that the densities are right, because its noise current adds to the input directly. source_density_pa is 0.407 pA/rtHz at 27 C, 0.374 pA/rtHz at -20 C and 0.460 pA/rtHz at 110 C, which is 4kT/R at each temperature. The deck prints nothing if that density leaves 0.30 to 0.55 pA/rtHz, or if inv1 has a gain under 5 at zero input.

## Figures

Schematic with the compensated input stage, bench/noise.sp run with ngspice under the corner header that `signoff sim` writes for the loop bench (corner libraries, temperature, VDD, VDDH), range200 = 0 and 1.

| Corner | Range | in_rms_na | in_source_na | in_density_pa | trrandom_1ns_na | inverter_gain |
|---|---|---|---|---|---|---|
| tt | 20 uA | 14.6 | 5.1 | 1.60 | 26.7 | 20.6 |
| tt | 200 uA | 97.7 | 8.6 | 11.6 | 116.9 | 21.6 |
| ss_cold | 20 uA | 5.6 | 2.4 | 1.02 | 19.4 | 27.8 |
| ss_cold | 200 uA | 37.5 | 3.4 | 6.64 | 94.5 | 27.5 |
| ss_hot | 20 uA | 11.9 | 4.6 | 1.51 | 27.1 | 21.0 |
| ss_hot | 200 uA | 79.5 | 7.4 | 10.5 | 117.6 | 20.6 |
| ff_cold | 20 uA | 18.2 | 5.7 | 1.83 | 28.2 | 20.0 |
| ff_cold | 200 uA | 125.2 | 9.9 | 13.9 | 130.3 | 21.1 |
| ff_hot | 20 uA | 22.2 | 6.9 | 2.23 | 34.8 | 15.4 |
| ff_hot | 200 uA | 163.3 | 13.4 | 17.2 | 156.2 | 14.4 |

The noise is four to seven times the 3 nA that the design review assumed, mostly because the loop is wide (hundreds of MHz) and the decision node follows it.

- On the 20 uA range at tt the followers give a third of the noise power at X1 (XFP0 24 %, XFN0 10 %), the input inverter a quarter, the 100 kOhm 12 % and inv1 8 %.
- On the 200 uA range the input-referred noise is about seven times that of the 20 uA range, not ten. The replicas, the battery sources and the bias lines, whose noise reaches all ten follower gates, give 38 % of the power at tt, the followers 18 %, the input inverter 17 % and inv1 17 %.
- ss_cold is the quietest corner. Its loop crosses over at 180 MHz at zero input, against 400 MHz at tt.

## Hysteresis current

The first equal sizing gave 100 nA at tt on the 20 uA range and 1 uA on the 200 uA range. Its current was measured as the drain current of XPH1 plus XPH2 with the input at +0.1 FS (sourcing) and of XNH1 plus XNH2 at -0.1 FS (sinking), from an operating point of the loop bench's netlist at each corner (schematic).

| Corner | 20 uA range, source / sink | Ratio to in_rms_na | 200 uA range, source / sink | Ratio to in_rms_na |
|---|---|---|---|---|
| tt | 101 / 100 nA | 6.8 | 1000 / 999 nA | 10.2 |
| ss_cold | 64 / 82 nA | 11.4 | 784 / 731 nA | 19.5 |
| ss_hot | 84 / 81 nA | 6.8 | 912 / 923 nA | 11.5 |
| ff_cold | 146 / 130 nA | 7.2 | 1176 / 1150 nA | 9.2 |
| ff_hot | 155 / 114 nA | 5.1 | 1222 / 1267 nA | 7.5 |

The ratio takes the smaller side, because that side sets how far the input must cross back. The band between the two trip points is twice the current, so even the worst ratio of 5.1 leaves a band of ten times the rms noise.

We keep the rule of ten times the rms noise on each side at every corner. The worst corner is ff_hot in both ranges, so the current was raised to 200 nA at tt on the 20 uA range and 1.4 uA in all on the 200 uA range (XPH1, XNH1, XPH2 and XNH2 in cc_bias, lengths set on the operating point so that source and sink are equal at tt). An operating point of the function bench's netlist at each corner, with EN high and the input held at +5 uA and then -5 uA on the 200 uA range, gives the following drain currents of the switches (schematic, source / sink, the 200 uA range as the sum of both parts).

| Corner | 20 uA range | 200 uA range |
|---|---|---|
| tt | 201 / 197 nA | 1407 / 1398 nA |
| ss_cold | 138 / 131 nA | 1104 / 1031 nA |
| ff_hot | 286 / 261 nA | 1713 / 1760 nA |

At ff_hot that is 11.8 and 10.5 times the rms noise. The cost is a trip point shifted by the current, 0.2 uA of the 1 uA step on the 20 uA range, and about 2.5 ns of ramp delay (0.5 points of duty) at 0.08 uA/ns.

## Hysteresis steering

Before the current was raised, the function bench chattered on the slow crossing at ff_hot on the 20 uA range even without noise. A noiseless up-and-down ramp at 1 nA/ns showed trip points 21 nA apart in the wrong order, against 84 nA at tt.

- Cause: near its trip, A is not a logic level. At ff_hot the gain from X to A is lowest, and A moved slowly between 0.15 V and 1.1 V. The hysteresis switches, driven by A directly, changed over at about 0.35 V, while the level shifter decides at mid-rail. GATE therefore switched while the hysteresis current was still on the old side, and noise could carry A back across the level shifter's threshold.
- Fix: the switches are driven by AH, A restored by two small inverters in cc_bias, the first a copy of the level shifter's input inverter. The hysteresis current now changes over where GATE does, and the snap that it gives at X carries A to the rail. After this fix and the new current, the function bench prints errors = 0 at ff_hot on the 20 uA range, and the slow crossing at ff_hot on the 200 uA range has a single edge each way (`signoff sim signoff/spordel.toml function --corner tt,ff_hot,ss_cold,ff_cold`, schematic).

## Noise in the function bench

The function bench adds INOISE, a Gaussian current held for 1 ns, to its slow crossing. Its rms must give X1 the noise found here. A held sample has a flat density of sqrt(2 T) times its rms up to about 1/(2T), and the loop filters it before it reaches X1, so the rms needed is larger than in_rms_na. trrandom_1ns_na is that rms, computed from the same transfer. The worst corner is ff_hot in both ranges:

| Range | noise_rms |
|---|---|
| 20 uA | 35 nA |
| 200 uA | 160 nA |

In the deck's form this is noise_rms = {35n + 125n*range200}. The value is an estimate from .noise, and it is the same at every corner, which overstates the noise at ss_cold by a factor of about 1.7 on the 200 uA range.

With this noise and the hysteresis above the function deck shows no extra edge on the slow crossing at tt, ss_cold, ff_cold and ff_hot in either range (`signoff sim signoff/spordel.toml function --corner tt,ff_hot,ss_cold,ff_cold`, schematic). Its one error, at ff_cold and ff_hot on the 200 uA range, is the pulse after the step from -FS to -0.04 FS described in the input loop note, not chatter.

Each figure of this note was run on the project as it stood when the figure was committed: a3e8ced, and c312767 for the present hysteresis current.
