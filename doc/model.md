# Spordel model

The model predicts the offset, the delay against overdrive and the input-referred noise of each range from figures of the blocks, simulated at the corner in question. It lives in `model/` and runs as the command bench `model` of the sign-off, which also runs the transistor delay that the model is compared with. Benches share no results, so the bench makes both figures itself.

## Input loop

Three states describe the input stage: IN, X and G, the X level that the follower gates stand for.

```
(C_in + C_m) dIN/dt - C_m dX/dt = i_s - (IN - VDD/2)/R_s + F(IN, G)
(C_x + C_m) dX/dt - C_m dIN/dt  = H(IN, X)
dG/dt = k dX/dt + (X - G)/tau
```

- i_s is the bench current, and R_s the 100 kOhm of the source. The source's 50 fF is part of C_in.
- F is the current that the followers and the hysteresis sources push into IN, and H the current that the input inverter and the two battery halves push into X. Both are tables over IN and X, taken with IN, X and AH forced by sources (`static` decks), once for each hysteresis state. X is swept from rail to rail in 10 mV steps, and IN in 5 mV steps within 0.1 V of VDD/2 and in 25 mV steps from rail to rail beyond, because a large step drives IN far from its rest for a few hundred picoseconds.
- C_in, C_m and C_x come from two AC runs at zero input with GATE low, the point that every decision passes, one driving IN and one driving X, from the imaginary parts of the forcing sources' currents at 300 MHz, about the time scale of a decision.
- The bypass capacitors carry a share k of a fast X step to GN and GP, and the replica diodes bring the rest in tau. Both are fitted to the AC response of (GN + GP)/2 against X as a lead-lag.

The loop's time is from the input's zero crossing to the moment X crosses inv1's trip, which is where inv1's output crosses VDD/2 in the static deck. The equations are integrated with fourth-order Runge-Kutta at 2 ps steps.

## Back end

A short transient ramps X through inv1's trip at seven slopes (3 mV/ns to 3 V/ns) in both directions, with the level shifter and driver on the switch. It gives the delay from the X crossing to A (inv1 and inv2), A to Y (level shifter) and Y to GATE (driver). The model adds the stage delays at the X slope that the loop gives, interpolated in the logarithm of the slope. The delay is the worse of the rising and falling GATE edges, as in the delay benches.

## Offset

At DC the loop equations reduce to H(IN, X) = 0 and i_s = (IN - VDD/2)/R_s - F(IN, X). With X at inv1's trip they give the trip current of each hysteresis state. Beyond the loop's reach X sits at a rail and the second equation alone sets IN, which is how each step and each record period starts from a large input. The offset is the mean of the two trips, and the hysteresis their difference.

The spread is a sum of threshold errors, each times the model's sensitivity to it:

| Error | Devices | Sensitivity |
|---|---|---|
| inv1 trip | XN1, XP1 of inv1 | slope of the static transfer at the trip |
| Input inverter trip | XNI, XPI | shift of H along IN |
| NMOS and PMOS follower against its replica | XFN0 or XFN0 to XFN9, XRN1 to XRN4, and their PMOS twins | shift of F along G, shared by the two followers' currents |
| Battery imbalance | XPB, XPREF, XNPREF, XNB | current into X |
| Hysteresis sources | XPH1, XNH1 (and XPH2, XNH2) | half their current error |

Each threshold spread is the kit's Pelgrom coefficient over the root of the gate area, as the kit's mismatch library draws it. An inverter's trip error is taken as the mean of its two devices' errors, which holds for equal currents and equal gm/ID. A weak-inversion source moves its current by I dV/s, with s the slope of the followers' exponential branches. Mobility mismatch is left out, and so are the reference mirror (common to every source) and inv2.

The quiescent currents of the NMOS and PMOS followers are fitted to F near balance (X = IN) as a exp(v/s) - b exp(-v/s) + c, where c is the hysteresis current.

## Noise

The noise figures are those of the noise bench, run on the drawn core: `.noise` at zero input, referred to the input through the transimpedance to X1. They are estimates, because ngspice has no periodic noise analysis and its devices are silent in transient. The long records add a Gaussian current held for 1 ns, sized by the same bench to give X1 its rms noise.

## Long records

`make model-records` runs the bench `model_records` (`records/model.toml`) at the five locked corners. It sweeps the delay from 0.1 uA to full scale in both ranges, runs the transistor delay at four overdrives per range beside it, and runs a 1000-period record at 2 MHz in each range, with the duty swept slowly from 10 % to 90 % and back and the noise estimate added. The periods run side by side, each from DC at the previous period's last input, at 10 ps steps. A period with more than two GATE edges counts as chatter. The tables are in the note on the model records, which `tools/model_records.py` writes from the run.

## Accuracy

At tt the model bench gives 4.70 ns for the 1 uA delay on the 20 uA range against 4.88 ns from the transistors, an error of 3.8 %, and 2.45 ns against 2.40 ns for the 10 uA delay on the 200 uA range (model bench at tt in `signoff run signoff/spordel.toml` at 132b609, every block extracted). In the model records the error at 1 uA stays within 6.2 % at every corner, and every compared overdrive is within 17 % except one.

Where the model does worse:

- At ss_cold, full scale on the 200 uA range, the model gives 3.25 ns against 2.52 ns (29 % slow). The followers clamp there (note on the input loop), and the recovery from the clamp depends on the follower gates, which the model moves with one linear lag.
- At 0.3 uA, just beyond the hysteresis, the model is 13 % to 17 % fast at every corner.
- The records' duty error agrees with the duty benches (duty20 and duty200) within 0.07 pts at 50 % and 90 % duty and within 0.5 pts at 10 % duty, except at ss_cold. There the model is 1.1 pts and 1.2 pts low at 50 % and 90 % on the 20 uA range (1.23 pts against 2.34 pts, 1.45 pts against 2.67 pts), and 0.3 pts to 0.6 pts low on the 200 uA range.
- The mismatch spread is 0.170 uA at tt against 0.131 uA and 0.118 uA from 30 transistor samples at -20 C and 110 C, and 1.23 uA against 1.06 uA and 0.92 uA on the 200 uA range. The two channels of the pair gave 0.15 uA to 0.19 uA each, so the 30-sample figures themselves spread by that much.

No long record gave a period with chatter or a missing pulse at any corner in either range.

The figures of this section come from the run of `make model-records` at 132b609 (tabled in the note on the model records, with the duty benches of the same run), the model bench and the offset rows of `signoff run signoff/spordel.toml` at 132b609, and the offset200 bench of the model-records configuration at 132b609.
