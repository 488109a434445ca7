# Power-up hold

The first level shifter let GATE rise above 10 % of VDDH with VDD at 0 at every corner of the powerup testbench. Its VDD-good detector compared a mirror of the VDD-gated sense current against an NMOS on vdd_ref, and the hold inverter took that output directly. The devices were 0.15 um by 5 um.

## Figures before the fix

Schematic, first level shifter, `signoff sim signoff/spordel.toml powerup --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`.

| Corner | gate_high_events | gate_worst_v | hold_vdd | iddh_off_ua | iddh_on_ua |
|---|---|---|---|---|---|
| tt | 1 | 0.96 V | 0.718 V | 0.12 | 1.16 |
| ss_cold | 1 | 1.16 V | 0.800 V | 0.11 | 0.68 |
| ss_hot | 3 | 3.03 V | 0.635 V | 0.07 | 0.72 |
| ff_cold | 2 | 2.76 V | 0.811 V | 0.27 | 2.17 |
| ff_hot | 1 | 0.17 V | 0.812 V | 0.34 | 2.29 |

## Causes

- Detector defaulting to VDD good. With VDD at 0 the mirror gave no current, but the only pull-down on the detector output was the NMOS on vdd_ref, which stays below threshold until VDDH/4 reaches it. The PMOS gate of the hold inverter coupled the output up to about half of VDDH, so hold stayed low. At ff_cold the unheld latch then drifted, and GATE followed VDDH up to 2.76 V before the detector woke.
- Nodes left to capacitive division. While VDDH passes 0.8 V to 1 V, no hv device carries enough current to set a node, so each one takes its share of the ramp. Y sat near a third of VDDH, and the much wider driver woke first and drove GATE toward VDDH for some tens of ns at every corner.
- Slow detector. With its 0.15 um by 5 um devices the hold lagged a 1.2 V/us brown-out by about 0.1 V. At ss_hot, where the threshold is lowest (VDDH at 3.0 V), GATE stayed high until VDD fell to 0.63 V, both in the brown-out and on the final power-down.

## Fix

- The comparator is turned around. The reference current now pulls vdd_low up and XMsense, on VDD, pulls it down, so with VDD at 0 the only DC state is the hold state. Two inverters make vdd_good and hold.
- MOS capacitors on vdd_low, vdd_good, hold and Y pull each node toward its GATE-low level while VDDH ramps. The one on Y (XMycap, about 10 fF to VDDH) removes the glitch at 0.8 V to 1 V. In VDDH ramps of 100 ns to 10 us run outside the testbench, removing the capacitor on Y, on vdd_low or on vdd_good each brought GATE back above 10 % of VDDH at some corner.
- The comparator devices are now 0.6 um and 0.5 um by 2 um (about 1 uA at tt), and XMsense is 5/6 of XMcompare, so the threshold sits a little above VDDH/4. The first hold inverter trips near 1 V.

The fix costs static VDDH current, taken from the same testbench runs before and after.

| Case | Before | After |
|---|---|---|
| VDD at 0 (iddh_off_ua) | 0.07 uA to 0.34 uA | 0.64 uA to 3.02 uA |
| VDD valid, GATE high (iddh_on_ua) | 0.68 uA to 2.29 uA | 1.22 uA to 5.83 uA |

XMycap adds 0.05 ns to the delay at ss_cold (`signoff sim signoff/spordel.toml delay20 --corner ss_cold`, 5.81 ns before and 5.86 ns after on the same core), and the gate edges did not change. The figures after the fix are in the level shifter note.

## Event count at both supplies off

With the drawn core extracted and the hysteresis switches moved, the powerup row counted one event at ss_cold in CI (`signoff run signoff/spordel.toml`, also at ss_cold with VDD at 1.08 V and VDDH at 3.0 V), with gate_worst_v at 38 mV.

- Cause: the event was the first point of the record. With VDD and VDDH both at 0, the operating point (reached only through ngspice's transient fallback) left 1.7 nV on GATE, and 10 % of VDDH is then 0 V, so the bench counted GATE as high. A copy of the run with GATE, VDD and VDDH written out showed no other point with GATE above 10 % of VDDH while VDD was invalid.
- Fix: the bench also asks GATE to be above 1 mV before it counts it. GATE never exceeds 38 mV at any corner while VDD is below 0.7 V (gate_worst_v, `signoff sim signoff/spordel.toml powerup`, extracted core, all five corners and both supply ends), so the floor only removes the zero-supply point, and every corner then gives 0 events.

## Start state

The operating point of that bench converged only through ngspice's transient fallback, so its start state was whatever the fallback left. Both power-up benches now start every node and both supplies at 0 with `uic`, so no operating point is solved and the start is the same in every run. The 1 mV floor stays, because at that first point 10 % of VDDH is still 0 V.

Each figure of this note was run on the project as it stood when the figure was committed: a3e8ced, and 1a9a294 for the event count at both supplies off.
