# Model at the slow corners

The first run of `make model-records` failed at both slow corners, while tt, ff_cold and ff_hot gave figures.

- At ss_cold the follower-gate lag fit refused its result, with a share of 1.09 that passes at once.
- At ss_hot the long record could not start its 1.8 FS periods, because -36 uA lay outside the static transfer.

## Cause

The small-signal figures were taken at the starting point of the 1 uA step, -1 uA on the 20 uA range and -10 uA on the 200 uA range. At ss_cold that is close to where the conducting follower's gate reaches its rail (about 1 uA per unit, architecture, input loop), so GN and GP no longer follow X as a lead-lag and the fitted share exceeded 1.

The static transfer is built along the input inverter's DC curve, one point per forced X level. Where the loop opens, X sits within millivolts of a rail while IN keeps moving, and the 10 mV X grid held no point there. The transfer then ended at about +-12 uA at ss_cold and at -60 uA and +42 uA at ss_hot on the 20 uA range, short of the 1.8 FS that the duty records reach.

## Fix

- The AC runs now take their operating point at zero input with GATE low, the point that every decision passes. At ss_cold this gives a share of 0.76 and tau of 3.9 ns on the 20 uA range. The capacitances barely move with the bias.
- Beyond the transfer the equilibrium now puts X on the rail and solves the IN node alone along the forced IN grid, which was widened from +-0.10 V to +-0.20 V around VDD/2. At ss_cold -36 uA puts IN at 0.372 V, 168 mV below its rest, with the NMOS follower's gate at VDD.

Runs: `make model-records RECORDS_OUT=` a run folder of its own, before and after the fix, and the ss_cold and ss_hot characterisation alone from the same corner netlists.
