# Model at the slow corners

The first run of `make model-records` failed at both slow corners, while tt, ff_cold and ff_hot gave figures.

- At ss_cold the follower-gate lag fit refused its result, with a share of 1.09 that passes at once.
- At ss_hot the long record could not start its 1.8 FS periods, because -36 uA lay outside the static transfer.

## Cause

The small-signal figures were taken at the starting point of the 1 uA step, -1 uA on the 20 uA range and -10 uA on the 200 uA range. At ss_cold that is close to where the conducting follower's gate reaches its rail (about 1 uA per unit), so GN and GP no longer follow X as a lead-lag and the fitted share exceeded 1.

The static transfer is built along the input inverter's DC curve, one point per forced X level. Where the loop opens, X sits within millivolts of a rail while IN keeps moving, and the 10 mV X grid held no point there. The transfer then ended at about +-12 uA at ss_cold and at -60 uA and +42 uA at ss_hot on the 20 uA range, short of the 1.8 FS that the duty records reach.

## Fix

- The AC runs now take their operating point at zero input with GATE low, the point that every decision passes. At ss_cold this gives a share of 0.76 and tau of 3.9 ns on the 20 uA range. The capacitances barely move with the bias.
- Beyond the transfer the equilibrium now puts X on the rail and solves the IN node alone along the forced IN grid. With the grid then widened to +-0.20 V around VDD/2 (characterisation alone from the ss_cold netlist), -36 uA put IN at 0.372 V, 168 mV below its rest, with the NMOS follower's gate at VDD.

The second run of `make model-records` then gave figures at every corner, but full scale on the 200 uA range came out 85 % slow against the transistors at ss_cold (4.27 ns against 2.31 ns) and 43 % slow at ss_hot (3.71 ns against 2.60 ns).

## Cause of the slow full-scale steps

A 200 uA step drives IN far from its rest for a few hundred picoseconds before the PMOS followers catch it. The forced IN grid ended 0.2 V from VDD/2, and the tables are clamped at their edge, so the model held the input inverter's pull on X at the value of the grid's edge and X slewed too slowly. The back end was also interpolated no faster than 1 V/ns at X, below the slope of these steps.

## Fix of the full-scale steps

- IN is now swept in 5 mV steps within 0.1 V of VDD/2 and in 25 mV steps from rail to rail beyond, and the tables are read on that uneven axis.
- The back-end transient adds an X ramp of 3 V/ns.

The third run (`make model-records` with the model of 6a53719, tabled in the note on the model records) gives 3.05 ns against 2.31 ns at ss_cold (32 % slow, still the worst point of the model, see the model note) and 3.07 ns against 2.60 ns at ss_hot (18 %).

Runs: `make model-records RECORDS_OUT=` a run folder of its own for each of the three runs, and the ss_cold and ss_hot characterisation alone from the same corner netlists. All are model figures on the extracted core, against transistor delays of the same runs.
