# Spordel datasheet

Spordel is the PWM current comparator, level shifter and low-side gate driver of an on-die buck regulator on IHP SG13G2. The sensed current error enters IN. A high-speed current comparator turns its sign into a core-domain level, a cross-coupled sg13_hv level shifter moves that level to the driver supply, and a tapered sg13_hv driver switches the gate of the regulator's low-side switch, an sg13_hv NMOS of 200 um by 0.45 um. GATE is high only while the input current is positive. RANGE selects a full scale of 20 uA or 200 uA. `spordel_dual` holds two such channels, one for peak and one for valley control, which share only the supplies.

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| IN | current in | VDD | Sensed current error, positive into the pin. Rests near VDD/2. |
| RANGE | input | VDD | Low selects the 20 uA range, high the 200 uA range. Static. |
| EN | input | VDD | High enables. Low turns the core currents off, holds IN near VSS and GATE low. |
| IBIAS | current in | VDD | 10 uA drawn into the pin from VDD. |
| GATE | output | VDDH | Gate of the low-side switch, 0 V to VDDH. |
| VDD | supply | | Core supply. |
| VDDH | supply | | Driver supply. |
| VSS | ground | | Common ground. |

`spordel_dual` has IN1, RANGE1, EN1, IBIAS1 and GATE1 for the peak channel, IN2, RANGE2, EN2, IBIAS2 and GATE2 for the valley channel, and one VDD, VDDH and VSS.

## Operating conditions

| Parameter | Min | Max | Unit |
|---|---|---|---|
| VDD | 1.08 | 1.32 | V |
| VDDH | 3.0 | 3.6 | V |
| Junction temperature | -20 | 110 | C |
| IBIAS | 10 | 10 | uA |
| Input full scale, RANGE low | -20 | 20 | uA |
| Input full scale, RANGE high | -200 | 200 | uA |
| Source | 100 kOhm in parallel with 50 fF, returned to VDD/2 of the core supply, 1 ns edges | | |
| GATE load | sg13_hv NMOS, 200 um by 0.45 um (about 0.45 pF) | | |

The figures below hold over these conditions. The five locked corners are tt (1.2 V, 3.3 V, 27 C), ss_cold (1.08 V, 3.6 V, -20 C), ss_hot (1.08 V, 3.0 V, 110 C), ff_cold and ff_hot (1.32 V, 3.6 V, -20 C and 110 C). Slow corners take the worst passives and fast corners the best. Inputs up to 1.8 FS are judged by the function and duty rows. Each mV between the source's reference and VDD/2 draws 10 nA through the 100 kOhm and moves the trip by 10 nA, so a fixed reference adds offset at the ends of the core supply. No bench returns the source to a fixed reference (DR21, pending).

## Sources of the figures

- **Extracted**: every block (cc_core, or cc_core_dual for the second channel, ls_hv and drv_hv) extracted from its layout with capacitance only, with the drawn n-wells on signal nets as capacitors (note on the well loads) and an estimated 20 fF route from GATE to the switch, which lies outside the IP. Every locked row is judged this way.
- **Model**: the Python model of the model note, with its parameters from block simulations of the extracted chain at the same corner.
- **Schematic**: every block as a schematic, with estimated wire loads.

Unless a row says otherwise, the figures come from the sign-off runs of 97bedb3 (`signoff run` on each configuration in `signoff/`, through `.ci/run` on a clean clone). A figure is the worst over the corners that its row runs at, the five locked corners unless the row says otherwise, and over both ranges where the row asks for them. The offset and delay200 mismatch rows use 30 fixed-seed samples at tt, at -20 C and 110 C. Figures named with runs at 132b609 (the model records, the 200 uA offset, the crossings and the plots) predate the redrawn VDD-good detector of ls_hv, which moved the chain's delays by 0.03 ns to 0.04 ns and left the core as it was.

## Characteristics

| Parameter | Condition | 20 uA range | 200 uA range | Limit | Source |
|---|---|---|---|---|---|
| Function: sawtooth, EN steps at +FS and +1.8 FS, slow crossing with noise | every corner | 0 wrong periods | 0 wrong periods | 0 | extracted |
| Delay, input zero crossing to GATE at VDDH/2 | +-1 uA (20 uA range), +-10 uA (200 uA range), worst corner | 8.40 ns (ss_cold) | 4.18 ns (ss_cold) | 15 ns, 6 ns (stretch 8 ns on the 20 uA range) | extracted |
| Delay at tt | as above | 4.92 ns | 2.43 ns | | extracted |
| Delay at tt, model | as above | 4.73 ns | 2.48 ns | | model |
| GATE rise and fall, 10 to 90 % | VDDH 3.0 V, ss_cold and ss_hot | 0.55 ns (ss_hot) | | 2 ns | extracted |
| Offset, mean plus and minus 3 sigma | tt, -20 C | -0.485 uA (mean -0.091 uA, sigma 0.131 uA) | -3.69 uA (mean -0.51 uA, sigma 1.06 uA) | +-1 uA on the 20 uA range (stretch +-0.4 uA), none on the 200 uA range | extracted |
| Offset, mean plus and minus 3 sigma | tt, 110 C | -0.404 uA (mean -0.051 uA, sigma 0.118 uA) | -3.28 uA (mean -0.53 uA, sigma 0.92 uA) | as above | extracted |
| Offset, model | tt, 27 C | -0.076 uA, sigma 0.170 uA | -0.25 uA, sigma 1.23 uA | | model |
| Hysteresis, between the two trips | tt, model | 0.37 uA | 2.30 uA | | model |
| Duty error, 2 MHz sawtooth over full scale, falling over each period, 1 ns rise | 10, 50 and 90 % duty | 2.67 pts (ss_cold, 90 %) | 1.01 pts (ss_cold, 10 %) | 5 pts, 2 pts | extracted |
| Core supply power | +1 uA in, 20 uA range, tt only | 107.7 uW | | 300 uW | extracted |
| Input loop peaking, where the loop holds full scale | DC inputs 0 to +-1.8 FS, tt, ff_cold, ff_hot | 0.85 dB (tt) | 0.56 dB (ff_cold) | 3 dB | extracted |
| Input loop peaking at the slow corners, closed points only | ss_cold (0 to +0.1 FS closed), ss_hot (-0.2 FS to +0.2 FS closed) | 0.18 dB (ss_cold), 0.49 dB (ss_hot) | 0.70 dB (ss_cold), 0.43 dB (ss_hot) | 3 dB | extracted |
| Input-referred noise, rms, estimate | zero input, tt | 8.8 nA | 58.2 nA | | model bench's noise run on the extracted chain (estimate) |
| Follower quiescent current per unit, NMOS / PMOS | balance, tt | 0.47 / 0.28 uA | | | model |
| Model against transistors, 1 uA delay | tt | 3.8 % | | 20 % | model and extracted |
| Static VDDH current, VDD valid and GATE high | every corner | 2.2 uA (ss_hot) to 10.0 uA (ff_cold) | | | extracted, powerup bench |
| Static VDDH current, VDD at 0 | every corner | 0.77 uA (ss_hot) to 3.5 uA (ff_cold) | | | extracted, powerup bench |

- The offset is the mean of the rising and falling trip currents, so the hysteresis does not move it. The 200 uA range's offset comes from the bench `offset200` of the model-records configuration, outside CI (`signoff sim records/model.toml offset200 --corner tt -j 3` at 132b609, every block extracted), which ramps at 60 nA/ns over +-30 uA. No row of the specification holds it. Its duty rows hold its effect on the duty. The model's spread is a sum of threshold errors over the devices that set the decision (model note). It is higher than the 30-sample spread of the single channel and close to that of each channel of the pair (0.15 uA to 0.19 uA, below).
- The noise figures are estimates from `.noise`, because ngspice has no periodic noise analysis and its devices are silent in transient. The hysteresis current (about 0.2 uA and 1.4 uA) is set against them.
- The duty error holds at every corner at 10, 50 and 90 % duty, where the input reaches 1.8 FS. A sawtooth that rises over each period and falls in 1 ns gave larger errors, still inside the limits, in a run outside the project's benches. It is not in the duty rows, and no bench of the project runs it.
- The input loop opens within full scale at ss_cold and ss_hot for want of follower headroom, so the loop_peaking row has no figure there (pending, below). The row above gives the peaking of the points where the loop is closed. Beyond them the conducting follower clamps IN, and the function and duty rows judge the recovery.
- The sg13_hv devices of ls_hv and drv_hv see up to 3.6 V between gate and source at the top of the driver supply. The kit's process specification (section 2, process control parameters) allows VGS up to 3.3 V on sg13_hv devices. No bench checks this stress yet (DR21, pending).

### Delay against overdrive

The input steps from minus to plus the overdrive and back, with 1 ns edges, as in the delay rows. Below about 0.3 uA on the 20 uA range and 1 uA on the 200 uA range the step stays inside the hysteresis band and GATE does not follow.

| Overdrive | 20 uA range, model | 20 uA range, transistors | Overdrive | 200 uA range, model | 200 uA range, transistors |
|---|---|---|---|---|---|
| 0.3 uA | 8.02 ns | 9.50 ns | 3 uA | 3.02 ns | 3.08 ns |
| 1 uA | 4.70 ns | 4.88 ns | 10 uA | 2.45 ns | 2.40 ns |
| 5 uA | 3.04 ns | 3.05 ns | 50 uA | 2.02 ns | 1.89 ns |
| 20 uA | 2.44 ns | 2.41 ns | 200 uA | 1.87 ns | 1.68 ns |

At tt, from the run of `make model-records` at 132b609 (the note on the model records gives every corner). The model is within 17 % of the transistors at every compared point at tt, and within 4 % at 1 uA. Its worst is 29 % at full scale on the 200 uA range at ss_cold, where the followers clamp (model note, accuracy).

At ss_cold the delay does not fall monotonically with overdrive on the 20 uA range. The transistors give 8.36 ns at 1 uA and 9.31 ns at 5 uA, and the model 7.84 ns at 1 uA, 10.26 ns at 2 uA and 8.94 ns at 5 uA, all over the 8 ns of the stretch row and under the 15 ns of the binding row, which is judged at 1 uA. At ss_cold the loop bench finds the input loop closed only from 0 to +0.1 FS (2 uA), and beyond that the conducting follower's gate sits at its rail. A step from further out starts from that clamp and waits for the gate to come off the rail. A larger overdrive drives that recovery harder, so the delay peaks near the edge of the closed span and falls again towards full scale (5.28 ns at 20 uA). This reading rests on the loop bench's operating points, and no run separates the recovery from the rest of the delay.

## Rows of our own

| Row | Limit | Worst figure | At | Source |
|---|---|---|---|---|
| Power-up, GATE above 10 % of VDDH while VDD is below 0.7 V (VDDH first, VDD first, brown-out), +FS in | 0 events | 0 | every corner | extracted |
| Power-up, GATE above 10 % of VDDH at any time, -FS in | 0 events | 0 | every corner | extracted |
| Power-up, both inputs, at VDD 1.08 V, VDDH 3.0 V and 3.6 V | 0 events | 0 | every corner | extracted |
| Power-up, both inputs, 10 mismatch samples of the hold, VDDH 3.0 V | 0 events | 0 | tt, ss_hot and ss_cold | extracted |
| VDD-good hold in a brown-out, mean less 3 sigma of 30 samples | at least 0.7 V | 0.711 V (mean 0.737 V, sigma 8.7 mV) | ss_cold, VDDH 3.0 V | extracted |
| VDD-good release, mean plus 3 sigma of 30 samples | at most 1.08 V | 1.055 V (mean 1.036 V, sigma 6.3 mV) | ff_cold, VDDH 3.6 V | extracted |
| Recovery: wrong GATE pulses after 300 ns at +-FS and a 1 ns step to +-0.04 FS | 0 | 2 stretches | tt, ff_cold and ff_hot, 200 uA range; the 20 uA range is clean | extracted, unmet |
| Recovery under mismatch: closest approach of A to mid-rail, mean less 3 sigma of 30 samples | at least 0 mV | -661 mV, every sample pulses | ff_hot, 200 uA range | extracted, unmet |
| IN with EN low | 150 mV | 102.6 mV | ss_hot, 200 uA range | extracted |
| VDD current with EN low, bias excluded | 1 uA | 0.43 uA | ff_hot, 200 uA range | extracted |
| Rest of IN against VDD/2 | 50 mV | 7.6 mV | ff_hot, 200 uA range | extracted |
| Delay, 200 uA range, every mismatch sample | 6 ns | 2.65 ns | tt, 110 C | extracted |
| Systematic offset from the model, 20 uA range | +-0.2 uA | -0.076 uA | tt | model |
| Core delay, IN to A, +-1 uA, 20 uA range | 11.1 ns | 6.81 ns | ss_cold (run at tt, ss_cold, ff_hot) | extracted core alone |
| ls_hv hold, Y below VDDH/2 while VDD is below 0.7 V | 0 events | 0 | tt, ss_cold, ss_hot, ff_hot, VDDH 3.0 V and 3.6 V | extracted ls_hv alone |
| ls_hv hold voltage in a brown-out | at least 0.7 V | 0.732 V | ss_cold, VDDH 3.0 V | extracted ls_hv alone |
| drv_hv GATE rise and fall, 10 to 90 %, at 3.0 V | 2 ns | 0.55 ns | ss_hot (run at tt, ss_cold, ss_hot, ff_hot) | extracted drv_hv alone |
| drv_hv delay, Y to GATE at VDDH/2, at 3.0 V | 1.5 ns | 0.66 ns | ss_hot (run at tt, ss_cold, ss_hot, ff_hot) | extracted drv_hv alone |

The hold compares VDD with VDDH/4, so it holds GATE low only while VDD is below about a quarter of VDDH. With both supplies ramping up together it lets go before VDD reaches 0.7 V and GATE follows a positive input, which fails the power-up row at the fast corners in a run outside the project's benches. No bench of the project ramps both supplies together.

The crossings that the operating conditions allow beyond the locked corners (slow and cold with VDDH at 3.0 V, fast and hot at VDD 1.08 V, transistors and passives at opposite ends) were run once outside CI with `make crossings` at 132b609, for the core delay, the pair's delay, delay20, delay200 and the loop bench (note on the crossings). Their rows are met there, except the input loop peaking, which has no figure at the slow and cold crossings, as at ss_cold, and the 20 uA delay stretch, missed at 8.38 ns at ss_cold with VDDH at 3.0 V. No other bench was run at the crossings.

## Second channel

Each channel repeats cc_core, ls_hv and drv_hv, and only VDD, VDDH and VSS are shared. The figures come from `signoff run signoff/spordel_dual.toml` and `signoff run signoff/cc_core_dual.toml` at 97bedb3. The two cores are drawn as a mirrored pair (cc_core_dual, 88.2 um by 149.6 um) with 0.09 fF of coupling between the channels in the extraction.

| Row | Limit | Worst figure | At | Source |
|---|---|---|---|---|
| Both channels with their own sawtooth, then each disabled while the other runs | 0 wrong periods | 0 | every corner, both ranges | extracted |
| GATE of a disabled channel | 0 events | 0 | every corner, both ranges | extracted |
| Edges of a channel held at 0.05 FS off zero while the other steps between -1.8 FS and +1.8 FS | 0 edges | 0 | every corner, both ranges, each side | extracted |
| Wrong states during the same runs | 0 | 0 | every corner, both ranges | extracted |
| Offset of the peak channel less the valley channel, mean plus and minus 3 sigma | +-1 uA | -0.855 uA (mean -0.068 uA, sigma 0.262 uA) | tt, -20 C | extracted |
| The same at 110 C | +-1 uA | -0.759 uA (mean -0.056 uA, sigma 0.234 uA) | tt, 110 C | extracted |
| Peak channel delay, IN1 to A1, with the valley channel at -0.6 uA | 11.1 ns | 6.81 ns | ss_cold | extracted pair alone |
| Edges of A2 in the same runs | 0 | 0 | tt, ss_cold, ff_hot | extracted pair alone |

The offset difference has no limit in the specification. We hold it to the 1 uA of one channel, because the systematic offset is common to both channels and cancels. Each channel's own spread in these runs is 0.15 uA to 0.19 uA (note on the second channel). The supplies are ideal at the pins in every bench, so the channels couple only through the wiring between the cores.

## Planted faults

| Fault | Fails |
|---|---|
| The second half of inv2 takes ENB as its enable (schematic and layout) | function at tt |
| The PMOS battery source drawn at twice the width of its reference (schematic and layout) | the model's systematic offset, -0.33 uA against +-0.2 uA |
| A substrate tie of the bias NMOS row dropped from the layout | DRC, LU.b |

## Unmet and out of reach

- **Input loop peaking (binding, unmet).** At ss_cold and ss_hot the input loop opens within full scale, because the followers run out of headroom at 1.08 V, so the loop bench gives no figure there. The loop is closed from 0 to +0.1 FS at ss_cold and from -0.2 FS to +0.2 FS at ss_hot, and the closed points peak by at most 0.70 dB and 0.49 dB. Where the loop holds full scale the worst is 0.85 dB. Three recorded attempts (the quiescent-current sweep, wider units, NMOS followers with their body on IN) leave ss_cold open (records of the Iq, wide-units and body-on-IN attempts). Beyond the closed span the conducting follower clamps IN, and the function and duty rows are met in both ranges at both slow corners.
- **Recovery from full scale (own rows, unmet).** After 300 ns at -FS or +FS, a 1 ns step to -0.04 FS or +0.04 FS pulses GATE for about 2 ns on the 200 uA range at tt, ff_cold and ff_hot, and at the skewed corners fs_hot (both ranges) and sf_cold (200 uA range) of the skewed-corners record. The follower that was off turns on too slowly, because its gate follows only half of a fast swing of X. The changes tried and why none was kept are in the note on the recovery from full scale. An integrator should expect a false pulse of about 2 ns when the current error drops from full scale to a few percent of it in a nanosecond on the 200 uA range.
- **20 uA delay stretch (not binding, missed).** 8.40 ns against 8 ns at ss_cold, since the well loads are carried (note on the well loads).
- **Offset stretch (not binding, missed).** -0.485 uA against +-0.4 uA at -20 C.

## Schematic against extracted core

The same benches on the schematic, run when the core was first drawn (`signoff sim signoff/spordel.toml delay20 delay200 loop --corner tt,ss_cold,ff_cold,ff_hot --samples 0 --schematic` and `signoff sim signoff/spordel.toml offset20 --samples 30 --schematic`, the delay runs with the former time step of the note on the bench time step), against the CI run of 5f9323e, which had the core extracted, ls_hv and drv_hv as schematics and no well loads:

| Figure | Corner | Schematic | Core extracted (5f9323e) |
|---|---|---|---|
| Delay, 20 uA range | tt | 3.79 ns | 4.69 ns |
| Delay, 20 uA range | ss_cold | 6.04 ns | 7.78 ns |
| Delay, 200 uA range | tt | 1.93 ns | 2.27 ns |
| Delay, 200 uA range | ss_cold | 3.09 ns | 3.84 ns |
| Offset, mean minus 3 sigma | tt, -20 C | -0.507 uA (mean -0.004 uA, sigma 0.168 uA) | -0.485 uA (mean -0.091 uA, sigma 0.131 uA) |
| Offset, mean minus 3 sigma | tt, 110 C | -0.441 uA (mean +0.024 uA, sigma 0.155 uA) | -0.404 uA (mean -0.051 uA, sigma 0.118 uA) |
| Loop peaking, 20 uA range | tt | 1.00 dB | 0.69 dB |
| Loop peaking, 200 uA range | tt | 1.71 dB | 0.40 dB |
| Loop peaking, 200 uA range | ff_cold | 1.27 dB | 0.55 dB |
| Loop peaking, 200 uA range | ff_hot | 1.92 dB | 0.20 dB |

The extraction adds 409 fF of wiring to the core, 52 fF of it on IN and 51 fF on X, which slows both delays by a fifth to a quarter. Drawing ls_hv and drv_hv and carrying the wells added 0.58 ns more to the 20 uA delay at ss_cold (8.36 ns at 132b609), 0.46 ns of it from the wells (note on the well loads).

## Plots

![GATE after a 1 uA step at tt](img/delay20.png)

![Delay against overdrive](img/delay_overdrive.png)

![Duty error against duty](img/duty_error.png)

![Offset of the mismatch samples](img/offset_histogram.png)

![cc_core](img/cc_core_layout.png)

![cc_core_dual](img/cc_core_dual_layout.png)

![ls_hv](img/ls_hv_layout.png)

![drv_hv](img/drv_hv_layout.png)

The step, function and offset plots come from `make plots` at 132b609 (delay20, function and offset20 at tt, every block extracted), whose offset samples give the same -0.485 uA as the sign-off run. The delay and duty plots come from the run of `make model-records` at 132b609, the duty plot's transistor points from the duty rows of that run (absolute errors, as the duty meter prints them).
