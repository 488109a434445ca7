# Second channel

spordel_dual holds two complete channels for peak and valley control. Each has its own cc_core (cc_bias included), ls_hv and drv_hv, with its own IN, RANGE, EN, IBIAS and GATE. Only VDD, VDDH and VSS are shared. Channel 1 is the peak channel and channel 2 the valley channel. The two cores form cc_core_dual, which is drawn as a mirrored pair. `signoff/spordel_dual.toml` signs the pair off on the five locked corners, with cc_core_dual extracted (capacitance only) and ls_hv and drv_hv as schematics.

## Testbenches

`bench/dual_chain.spice` repeats the single-channel chain for each channel: a Norton input from its own VDD/2 reference through its own meter source, its own 10 uA bias current, RANGE and EN through 1 kOhm, and its own switch on GATE. Both channels take the same `range200`.

| Bench | Stimulus | Figures |
|---|---|---|
| dual_function | 2 MHz sawtooths at 30 % duty (peak, from 200 ns) and 70 % duty (valley, from 350 ns), so each channel's slow crossing falls on the other's 1 ns step. The valley channel is disabled from 950 ns to 1720 ns and the peak channel from 1780 ns to 2380 ns, each from a high GATE and through a step of its own input, and each is enabled again at a negative input. | errors and en_low_violations of each channel and of both |
| dual_quiet | One channel holds `side` times 0.05 FS for the whole run. The other steps between -1.8 FS and +1.8 FS at 200 ns, 300 ns and 400 ns. `quiet` names the channel that holds. | edges of the quiet channel's GATE after 150 ns, and the errors of both channels |
| dual_offset | Both inputs ramp together from -0.1 FS to +0.1 FS and back at FS per us, with the mismatch models. | offset1_ua, offset2_ua and offset_difference_ua (peak less valley) |

The meter reads one record per channel. Given two, it prints each channel's figures with the channel number (offset1_ua, errors2) followed by the sum of the counts, or for the offset the difference of the two. `edges` counts the crossings of VDDH/2.

The function meter judges each channel as in the single-channel function bench (band 0.0375 FS, grace 15 ns, from 150 ns). A disabled channel must hold GATE below 10 % of VDDH from 20 ns after EN falls, and the running channel's errors over the same time count in dual_function.

### Quiet level

The quiet channel sits 0.05 FS from zero, which is 1 uA (about 2.5 hysteresis widths) on the 20 uA range and 10 uA (about 3.5 widths) on the 200 uA range. Every corner's trip points lie well inside that band, so the quiet channel is on a defined side at each corner. The trip points below come from the dual_offset deck without its mismatch line, run as a scratch copy at the five corners in both ranges (schematic). The delay at this ramp moves each trip outward by about 0.1 uA on the 20 uA range and 0.5 uA on the 200 uA range, so the static trip points lie inside these.

| Corner | 20 uA range, rising / falling | 200 uA range, rising / falling |
|---|---|---|
| tt | +0.23 / -0.40 uA | +1.63 / -2.25 uA |
| ss_cold | +0.26 / -0.40 uA | +2.25 / -2.43 uA |
| ss_hot | +0.27 / -0.39 uA | +1.94 / -2.44 uA |
| ff_cold | +0.32 / -0.37 uA | +1.74 / -2.00 uA |
| ff_hot | +0.41 / -0.29 uA | +1.68 / -2.17 uA |

### Offset ramp

The single-channel offset deck ramps at 6 nA/ns over +-3 uA in 2.5 us. Sixty such runs of the two-channel chain would take about 1400 CPU-s on the schematic alone, so dual_offset ramps at 20 nA/ns over +-2 uA in 0.6 us. On the first three fixed seeds at tt and -20 C (schematic, the slow ramp from a scratch copy of the deck) a run took 23.5 s with the slow ramp and 7.3 s with the fast one, and the two ramps agree within 6 nA on each channel's offset and within 2 nA on the difference:

| Sample | Slow ramp, peak / valley / difference | Fast ramp, peak / valley / difference |
|---|---|---|
| 1 | -0.0365 / +0.2511 / -0.2876 uA | -0.0421 / +0.2470 / -0.2891 uA |
| 2 | +0.0626 / -0.1048 / +0.1674 uA | +0.0587 / -0.1098 / +0.1684 uA |
| 3 | +0.0440 / -0.1775 / +0.2216 uA | +0.0394 / -0.1819 / +0.2213 uA |

## Rows

| Row | Figure | Limit | Where |
|---|---|---|---|
| dual_function | dual_function.errors | 0 | every corner, both ranges |
| disabled_channel | dual_function.en_low_violations | 0 | every corner, both ranges |
| quiet_channel | dual_quiet.edges | 0 | every corner, both ranges, each channel quiet below and above its trip |
| quiet_switching | dual_quiet.errors | 0 | as quiet_channel |
| offset_difference | dual_offset.offset_difference_ua | +-1 uA, mean plus and minus 3 sigma | tt, 30 samples at -20 C and 110 C |

The offset difference has no limit in the specification. We hold it to the specification's 1 uA for one channel. The systematic offset is common to both channels and cancels, so the difference carries sqrt 2 times the per-channel mismatch sigma budget of 0.18 uA, which is 0.76 uA at 3 sigma.

## Results

Two runs were made, both with `-j 3` while other work shared the machine:

- schematic: `signoff sim signoff/spordel_dual.toml dual_function dual_quiet dual_offset --schematic -j 3`;
- extracted: `signoff run signoff/spordel_dual.toml -j 3` with the drawn pair in build/gds/cc_core_dual.gds (the pair as drawn when the run was made), verdict SIGNOFF PASS.

| Row | Limit | Schematic | Extracted |
|---|---|---|---|
| dual_function | 0 | 0 at every corner, both ranges | 0 at every corner, both ranges |
| disabled_channel | 0 | 0 at every corner, both ranges | 0 at every corner, both ranges |
| quiet_channel | 0 | 0 in all 40 runs | 0 in all 40 runs |
| quiet_switching | 0 | 0 in all 40 runs | 0 in all 40 runs |
| offset_difference, -20 C | +-1 uA | -0.775 uA (mean -0.006 uA, sigma 0.256 uA) | -0.855 uA (mean -0.068 uA, sigma 0.262 uA) |
| offset_difference, 110 C | +-1 uA | -0.710 uA (mean -0.003 uA, sigma 0.236 uA) | -0.759 uA (mean -0.056 uA, sigma 0.234 uA) |

The worst figure of offset_difference is -0.855 uA at tt and -20 C on the extracted pair. The offset of each channel, printed but held by no row here, from the same runs:

| Channel | Temperature | Schematic, mean / sigma | Extracted, mean / sigma | Extracted, mean minus 3 sigma |
|---|---|---|---|---|
| peak | -20 C | -0.039 / 0.185 uA | -0.132 / 0.191 uA | -0.704 uA |
| valley | -20 C | -0.033 / 0.192 uA | -0.064 / 0.155 uA | -0.530 uA |
| peak | 110 C | -0.010 / 0.172 uA | -0.094 / 0.166 uA | -0.592 uA |
| valley | 110 C | -0.007 / 0.171 uA | -0.038 / 0.146 uA | -0.477 uA |

- On the extracted pair the peak channel's mean offset is about 60 nA more negative than the valley channel's at both temperatures. The two mirrored halves are wired differently, and this shows as the mean of the difference, which moves the worst figure by about 0.06 uA.
- The quiet channel's GATE stayed within 0.3 uV of its rail in every run, on the schematic and on the extracted pair alike. The benches feed the supplies from ideal sources at the pins, so the channels couple only through the wiring capacitance between the two cores (17 aF from IN1 to IN2, 11 aF from A1 to A2 in the extracted netlist). The resistance of the supply grid and of the bond wires, which the drivers' currents would share, is modelled by neither view.
- No design failure was found.

## Run time

Measured from the run folders (the time from each deck's start to its log's end, summed over the runs of a bench, three at a time):

| Bench | Runs | Schematic, per run | Schematic, sum | Extracted, per run | Extracted, sum |
|---|---|---|---|---|---|
| dual_function | 10 | 37.6 s | 376 s | 73.0 s | 730 s |
| dual_quiet | 40 | 6.8 s | 271 s | 11.0 s | 441 s |
| dual_offset | 60 | 8.4 s | 505 s | 14.5 s | 868 s |
| whole run, CPU time | | | 1189 s | | 2072 s |
| whole run, wall time at -j 3 | | | 402 s | | 700 s |

The extracted pair costs 1.75 times the schematic, under the factor of 2 allowed for in the CI budget of 2400 CPU-s. On 8 cores the extracted run should take about 4.5 minutes. Its longest run is 78 s.

## Bench hazard

A PULSE source with a pulse width of 0 does not give a sawtooth in ngspice. With a 1 ns rise, a width of 0 and a 499 ns fall, the input held its high value for the whole period and fell within the last nanosecond, so the first cut of dual_function counted five edge errors at tt. The sawtooths are now written out as PWL sources.

Each figure of this note was run on the project as it stood when the figure was committed: 7830f6e.
