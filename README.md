# Spordel

Spordel is the PWM current comparator, level shifter and low-side gate driver of an on-die buck regulator, built on IHP SG13G2. The sensed current error enters one node (IN). A high-speed current comparator turns its sign into a core-domain logic level, a cross-coupled sg13_hv level shifter moves that level to the driver supply, and a tapered sg13_hv driver switches the gate of the regulator's low-side switch (an sg13_hv NMOS of 200 um by 0.45 um). GATE is high only while the input current is positive. RANGE selects a full scale of 20 uA or 200 uA.

```
                 cc_core
                +-----------------------------------------------------------+
 IN   o---+-----|--> input inverter --> X --+--> battery --> GN, GP          |
          |     |                           |                  |             |
          +<----|--- source followers, 1 + 9 range units <-----+  (RANGE)    |
          |     |                           +--> inv1 --> inv2 (EN) --> A ---|--> ls_hv --> drv_hv --o GATE
          +<----|--- hysteresis current, steered by A <--------------------- |    (VDDH)    (VDDH)
 IBIAS o--------|--> cc_bias: mirrors, battery currents, hysteresis          |
                +-----------------------------------------------------------+
```

The input node drives a CMOS inverter whose output X hangs the gates of a complementary source-follower pair (GN above X, GP below it) on two battery replicas. The followers feed IN, so IN rests at the inverter's trip point and the followers carry the input current in class AB. inv1 is a ratioed copy of the input inverter, so it trips where X rests. Nine more follower units join on the 200 uA range by switching their gates, which leaves only their junction and overlap capacitance on IN in the 20 uA range.

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| IN | current in | VDD | Sensed current error, positive into the pin. Rests near VDD/2. |
| RANGE | input | VDD | Low selects the 20 uA range, high the 200 uA range. Static. |
| EN | input | VDD | High enables. Low turns the core currents off, holds IN near VSS and GATE low. |
| IBIAS | current in | VDD | 10 uA drawn into the pin from VDD. |
| GATE | output | VDDH | Gate of the low-side switch, 0 V to VDDH. |
| VDD | supply | | Core supply, 1.08 V to 1.32 V. |
| VDDH | supply | | Driver supply, 3.0 V to 3.6 V. |
| VSS | ground | | Common ground. |

## Results

Every figure below comes from `signoff run` on each configuration in `signoff/` at 97bedb3 (`.ci/run` on a clean clone), with every block extracted (capacitance only) and the drawn n-wells on signal nets as loads (note on the well loads). Later commits change only documents. Each figure is the worst over the corners that its row runs at (the five locked corners unless the row says otherwise), and over both ranges where the row asks for them. The offset and delay200 mismatch rows use 30 fixed-seed samples at tt, at -20 C and 110 C, and the other mismatch rows say where they run. [The datasheet](doc/datasheet.md) gives both ranges side by side, the model's figures, the second channel and every row of our own.

| Row | Limit | Worst figure | At | Source | Status |
|---|---|---|---|---|---|
| Function, typical corner | 0 wrong periods | 0 | tt, both ranges | extracted | met |
| Function, every corner | 0 wrong periods | 0 | every corner, both ranges | extracted | met |
| Delay, 20 uA range, +-1 uA | 15 ns | 8.40 ns | ss_cold | extracted | met |
| Delay, 20 uA range, stretch | 8 ns | 8.40 ns | ss_cold | extracted | missed (stretch row, not binding) |
| Delay, 200 uA range, +-10 uA | 6 ns | 4.18 ns | ss_cold | extracted | met |
| Gate rise and fall, 10 to 90 %, 3.0 V | 2 ns | 0.55 ns | ss_hot (run at the slow corners) | extracted | met |
| Offset, 20 uA range | +-1 uA | -0.485 uA (mean -0.091 uA, sigma 0.131 uA) | tt, -20 C | extracted | met |
| Offset, stretch | +-0.4 uA | -0.485 uA | tt, -20 C | extracted | missed (stretch row, not binding) |
| Duty error, 20 uA range, 2 MHz sawtooth falling over each period, 1 ns rise | 5 pts | 2.67 pts | ss_cold, 90 % | extracted | met |
| Duty error, 200 uA range, 2 MHz sawtooth falling over each period, 1 ns rise | 2 pts | 1.01 pts | ss_cold, 10 % | extracted | met |
| Core power, +1 uA in | 300 uW | 107.7 uW | tt (run at tt only) | extracted | met |
| Input loop peaking | 3 dB | 0.85 dB where the loop holds full scale | tt, 20 uA range | extracted | no figure at ss_cold and ss_hot, pending with three recorded attempts |
| Model against transistors, 1 uA delay | 20 % | 3.8 % (model 4.73 ns, transistors 4.92 ns) | tt (run at tt only) | model and extracted | met |
| Systematic offset from the model (own row) | +-0.2 uA | -0.076 uA | tt | model | met |
| Power-up, GATE high with VDD below 0.7 V, +FS in (own row) | 0 events | 0 | VDDH first, VDD first and a VDD brown-out, every corner, and VDD 1.08 V with VDDH at 3.0 V and 3.6 V | extracted | met |
| Power-up, GATE high at any time, -FS in (own row) | 0 events | 0 | as above | extracted | met |
| Power-up, both inputs, 10 mismatch samples of the hold (own rows) | 0 events | 0 | tt, ss_hot and ss_cold, VDDH 3.0 V | extracted | met |
| VDD-good hold, mean less 3 sigma of 30 samples (own row) | at least 0.7 V | 0.711 V (mean 0.737 V, sigma 8.7 mV) | ss_cold, VDDH 3.0 V | extracted | met |
| VDD-good release, mean plus 3 sigma of 30 samples (own row) | at most 1.08 V | 1.055 V (mean 1.036 V, sigma 6.3 mV) | ff_cold, VDDH 3.6 V | extracted | met |
| Recovery, wrong GATE pulses after a step from +-FS to +-0.04 FS (own row) | 0 | 2 stretches | tt, ff_cold and ff_hot, 200 uA range (the 20 uA range clean) | extracted | unmet, pending |
| Recovery under mismatch, closest approach of A to mid-rail, mean less 3 sigma (own row) | at least 0 mV | -661 mV (every sample pulses) | ff_hot, 200 uA range | extracted | unmet, pending |
| IN with EN low (own row) | 150 mV | 102.6 mV | ss_hot, 200 uA range | extracted | met |
| VDD current with EN low, bias excluded (own row) | 1 uA | 0.43 uA | ff_hot, 200 uA range | extracted | met |
| Rest of IN against VDD/2 (own row) | 50 mV | 7.6 mV | ff_hot, 200 uA range | extracted | met |
| Delay, 200 uA range, every mismatch sample (own row) | 6 ns | 2.65 ns | tt, 110 C | extracted | met |
| Both channels, function and each disabled in turn (own row, second channel) | 0 wrong periods | 0 | every corner, both ranges | extracted | met |
| Quiet channel beside a full-scale channel (own row, second channel) | 0 edges | 0 | every corner, both ranges | extracted | met |
| Offset of peak less valley channel (own row, second channel) | +-1 uA | -0.855 uA | tt, -20 C | extracted | met |
| Core delay, IN to A (own row, core and pair of cores) | 11.1 ns | 6.81 ns | ss_cold (run at tt, ss_cold, ff_hot) | extracted core alone | met |
| ls_hv hold, Y low while VDD is below 0.7 V (own row) | 0 events | 0 | tt, ss_cold, ss_hot, ff_hot, VDDH 3.0 V and 3.6 V | extracted ls_hv alone | met |
| ls_hv hold voltage (own row) | at least 0.7 V | 0.732 V | ss_cold, VDDH 3.0 V | extracted ls_hv alone | met |
| drv_hv GATE edge and delay at 3.0 V (own rows) | 2 ns, 1.5 ns | 0.55 ns, 0.66 ns | ss_hot (run at tt, ss_cold, ss_hot, ff_hot) | extracted drv_hv alone | met |
| DRC and LVS of cc_core, cc_core_dual, ls_hv and drv_hv | 0 errors, match | 0, match | | layout | met |

The chain's configuration gives SIGNOFF OPEN, because loop_peaking and the two recovery rows stand in `signoff/pending` with their figures and reasons. The other five configurations give SIGNOFF PASS. The well loads moved the 20 uA delay at ss_cold from 7.90 ns to 8.36 ns (note on the well loads), past the 8 ns stretch row, which is printed as missed, and the redrawn VDD-good detector of the level shifter added 0.03 ns to 0.04 ns to both delays (note on the spread of the hold).

![GATE after a 1 uA step at tt](doc/img/delay20.png)

## Model

The Python model in `model/` predicts the offset (systematic and from mismatch), the delay against overdrive and the input-referred noise of each range. Its parameters come from block simulations of the extracted chain at the same corner: the currents into IN and X with both nodes forced, the IN, X and Miller capacitances and the follower gates' lag from AC runs, the stage delays of inv1, inv2, the level shifter and the driver from a transient with X ramped, and the noise from the noise bench's `.noise` run (an estimate). The sign-off runs it as the command bench `model` at tt only, together with the transistor 1 uA delay that it is compared with. The equations are in [the model note](doc/model.md). `make model-records` runs the delay sweep from 0.1 uA to full scale and 1000-period PWM records at every corner, outside CI (note on the model records).

## Layout

![cc_core, drawn](doc/img/cc_core_layout.png)

cc_core is drawn by `layout/cc_core.py` with gdstk, with the transistors and MIM capacitors from the kit's PCells (sg13g2_pycell_lib, through the klayout module of `$PYTHON_EXE`). `make layout` writes `build/gds/cc_core.gds`, which is never committed, and `make layout-png` redraws the plot above. The core is 88.2 um by 74.7 um.

- The ten follower units of each polarity and their replicas share one vertical axis, in common centroid with dummies at the ends of each array. The PMOS followers share one n-well on IN.
- The input inverter and inv1 sit side by side in one orientation in both core rows, so their trip points, whose difference is the offset, see the same surroundings.
- The two battery sources sit together in the bias rows.
- The hysteresis switches sit at the left end of the core rows, beside the inverters that drive them, so that no wire of their gate signal runs beside IN, X or the bias lines (see the note on the hysteresis switch kick).

`signoff run signoff/cc_core.toml` signs the drawn core off on its own: DRC with the kit's deck (its antenna rules are not run), LVS in netgen against the schematics of cc_core and its children, capacitance-only extraction, and one row of our own, the IN to A delay of the core with the level shifter's input inverter as its load after a +-1 uA step on the 20 uA range, at tt, ss_cold and ff_hot. Its limit is the 20 uA range's budget for the input stage and the two inverters, 10.0 ns plus 1.1 ns.

ls_hv and drv_hv are drawn by `layout/ls_hv.py` and `layout/drv_hv.py` in the same manner, each with its own configuration (DRC, LVS and one row on the block alone). ls_hv (89.0 um by 17.1 um) puts each NMOS under its PMOS partner, with the matched pairs side by side, the VDD-side inverter in an island of its own outside the thick oxide and the four reference diodes in wells of their own. drv_hv (20.2 um by 13.6 um) has its output devices fingered with GATE on the inner strips and a tie ring around each. Y leaves ls_hv on the right and enters drv_hv on the left. The two cells do not abut as drawn, and are wired between Y, VDDH and VSS until the macro is drawn (DR22; note on the layout of the level shifter and the driver).

In `signoff/spordel.toml` and `signoff/spordel_dual.toml` the three blocks are listed with their layouts, so every bench of both chains simulates extracted netlists. The kit's Magic extraction carries no well capacitance, so `make layout` also writes every drawn n-well on a signal net (the follower well on IN, the replica well on X and the three wells of the level shifter's reference ladder) as a capacitor with the kit's junction figures, and the bench fixtures hang them on those nets. The only estimated load left is the 20 fF route from GATE to the switch, which lies outside the IP.

Latch-up and wide metal: every NMOS row has a substrate tie along its whole rail, so every N+ area is within one device height of a tie, far inside the 20 um of LU.b, and the wide lines (the Metal1 rails, the Metal3 supply trunks and the MIM plates) keep the kit's wide-line spacing. The specification asks for a script of our own that measures both rules. The project keeps none, because the sign-off's DRC runs the kit's deck, which holds LU.b and the wide-line rules of Metal1 to Metal5 and TopMetal2, and the project keeps no second checker of what the sign-off checks. The planted layout fault below drops a substrate tie and is caught by that deck.

cc_core_dual holds the peak and the valley channel, two complete cores that share only VDD and VSS, drawn by `layout/cc_core_dual.py` from the core's script. The valley channel is mirrored below the peak channel, so the two meet at their VSS rails (note on the rails of the two-channel core). The pair is 88.2 um by 149.6 um, with 0.09 fF of coupling between the channels in its extracted netlist (`signoff run signoff/cc_core_dual.toml`). `signoff/cc_core_dual.toml` signs it off with the peak channel's core delay and a count of the valley channel's edges, and `signoff/spordel_dual.toml` runs the two-channel chain on it (note on the second channel).

![cc_core_dual, drawn](doc/img/cc_core_dual_layout.png)

![ls_hv, drawn](doc/img/ls_hv_layout.png)

![drv_hv, drawn](doc/img/drv_hv_layout.png)

## Planted faults

| Fault | Patch | Fails |
|---|---|---|
| inv2 half enabled: the second half of inv2 takes ENB as its enable, in the schematic and the layout alike | `tests/faults/inv2-half-enabled.patch` | function_typical, in `signoff/spordel.toml` |
| Battery ratio: the PMOS battery source drawn at twice the width of XPREF, in the schematic and the layout alike | `tests/faults/battery-ratio.patch` | model_offset (the model's offset moves to -0.33 uA), in `signoff/spordel.toml` |
| Substrate tie of the bias NMOS row dropped in the layout script | `tests/faults/bias-row-tie-dropped.patch` | drc (LU.b), in `signoff/cc_core.toml` |

## Status

The chain, all four drawn cells, the model, the datasheet and the second channel are built. Every binding row is met at every corner it runs at, except the input loop peaking, which has no figure at ss_cold and ss_hot because the loop opens within full scale for want of follower headroom. Three attempts each have a record of their own (the records of the Iq, wide-units and body-on-IN attempts), and the row stands in `signoff/pending` with its best figure. Two stretch rows are missed and gate nothing: the 20 uA delay (8.40 ns against 8 ns at ss_cold) and the offset (-0.485 uA against 0.4 uA).

A step from full scale to 0.04 FS of the same sign still pulses GATE for about 2 ns on the 200 uA range at tt, ff_cold and ff_hot (DR31). The recovery rows are our own and stand unmet in `signoff/pending`. The changes tried, with the attempt that cleared every nominal corner but broke the function and 200 uA duty rows at ss_cold once drawn, are in the note on the recovery from full scale, and `make skew` keeps the skewed corners in the skewed-corners record.

Several items of the specification and its review are not built, and stand in `signoff/pending` with their reasons: a script of our own for two of the kit's layout rules (for the reason given under Layout), benches for the shared ground, supply ripple, a reference not taken from VDD and the gate stress of the sg13_hv devices at 3.6 V (DR21), the macro with its abutting level shifter and driver (DR22, DR26, DR30), and a bench that moves the switch's drain (DR25). The design notes in `doc/notes/` record each failure met on the way and the choices made, and `doc/design_review.rst` lists the faults found by the reviews with what covers each one. The crossings outside CI are in the note on the crossings.

## Sign-off

The project needs the `signoff` command (version 1.6 or later) on the PATH, together with ngspice 45 and the IHP SG13G2 kit under `PDK_ROOT`. `signoff run signoff/spordel.toml` runs the chain's benches with every block extracted and judges each figure against the locked limits. Most rows run at the five locked corners. The gate edge runs at the slow corners with the driver at 3.0 V, the core power and the model bench at tt, the offset and the delay200 mismatch rows with 30 fixed-seed samples at tt, the power-up mismatch rows with 10 samples at tt, ss_hot and ss_cold, the hold and release spreads with 30 samples at ss_cold and ff_cold, and the recovery mismatch row with 30 samples at ff_hot. The noise bench is listed but not run, because no row uses it. `signoff run` on `signoff/cc_core.toml`, `signoff/cc_core_dual.toml`, `signoff/ls_hv.toml` and `signoff/drv_hv.toml` signs off each drawn cell, and `signoff run signoff/spordel_dual.toml` the two-channel chain. The last line of each is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, with its figure and reason.

## Use

On a fresh machine with the tools above, two commands do all the set-up and the work:

| Command | What it does |
|---|---|
| `make function` | Installs the Python packages and runs the whole-chain function bench at the typical corner in both ranges, printing its figures. |
| `make test` | Installs the Python packages, draws the four layouts, runs the pytest cases of the meters and the model, then `signoff run` on each configuration in `signoff/`, and prints the pending list. It fails on SIGNOFF FAIL or ERROR. |

Other targets:

| Command | What it does |
|---|---|
| `make sim BENCH=delay20 CORNER=ss_cold` | One bench at one corner. |
| `make layout`, `make layout-png` | The four drawn cells with their well loads, and their plots. |
| `make model-records` | The model's delay sweep and long PWM records at every corner, with their tables and plots (note on the model records). |
| `make crossings` | The core, pair and chain benches at the crossings outside CI (note on the crossings). |
| `make plots` | The step, function and offset plots at tt. |
| `make tables` | The gm/ID and delay tables under `build/tables`. |
| `make iq-sweep` | The follower quiescent-current sweep (record of the Iq attempt). |
| `make loop-attempts` | The wide-units and body-on-IN attempts at the slow-corner loop, on copies of the project (their records). |
| `make skew` | The function and recovery benches at sf_cold and fs_hot, with steps to 0.02 FS and 0.04 FS, written to the skewed-corners record (failures too). |

CI runs `.ci/run`, which installs what it uses and calls `make test`. On a clean clone of 97bedb3 with an empty HOME it took 23 min 21 s on 8 cores and 158 CPU-minutes of user time. The chain's benches took 776 s and its two planted faults 185 s, the two-channel chain 357 s, and each drawn cell under a minute, the configurations running one after another. The power-up rows now take 759 CPU-s against 2694 CPU-s before their step ceiling was lifted, and the 40 runs of the two recovery rows about 400 CPU-s (the power-up figures from the note on the spread of the hold, the recovery figure summed over the runs of that sign-off).

## Files

| Path | Contents |
|---|---|
| `ip/` | One hand-written SPICE subcircuit per block: cc_bias, cc_input, cc_pushpull, cc_inv, ls_hv, drv_hv, and the levels cc_core, spordel, cc_core_dual and spordel_dual. |
| `bench/` | ngspice testbenches, one per figure, with the common chain in `chain.spice` and `fixture.spice` and the two-channel chain in `dual_chain.spice`. |
| `model/` | The meters used by the benches (`meter.py`), and the model: its block simulations, equations, mismatch sum, long records and command benches. Tests are in `tests/`. |
| `layout/` | The layout scripts of cc_core, cc_core_dual, ls_hv and drv_hv. |
| `signoff/` | The sign-off configurations of the chain, the core, the pair of cores, the level shifter, the driver and the two-channel chain, the locked limits and the pending list. |
| `crossings/`, `records/` | The crossings, model-records and skewed-corners configurations, outside CI. |
| `tests/faults/` | The planted faults, each a patch that the sign-off applies to a copy. |
| `tools/` | gm/ID table builder, the quiescent-current sweep, the slow-corner loop attempts, the plots, the model-records tables and the skewed-corners record, with the kit paths and locked corners they share in `kit.py`. |
| `doc/` | The datasheet, the model note, the design review table and the design notes. |
