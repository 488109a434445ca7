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

Figures from the schematic with estimated wire loads, worst over the five corners, both ranges where the row asks for them, from `signoff run signoff/spordel.toml` (the run that CI makes). The offset row is 3 sigma about the mean of 30 fixed-seed mismatch samples at tt, at -20 C and 110 C.

| Row | Limit | Worst figure | At | Status |
|---|---|---|---|---|
| Function, typical corner | 0 wrong periods | 0 | tt, both ranges | met |
| Function, every corner | 0 wrong periods | 1 | ff_cold and ff_hot, 200 uA range | missed |
| Delay, 20 uA range, +-1 uA | 15 ns | 6.09 ns | ss_cold | met |
| Delay, 20 uA range, stretch | 8 ns | 6.09 ns | ss_cold | met |
| Delay, 200 uA range, +-10 uA | 6 ns | 3.24 ns | ss_cold | met |
| Gate rise and fall, 10 to 90 %, 3.0 V | 2 ns | 0.56 ns | ss_hot | met |
| Offset, 20 uA range | +-1 uA | -1.46 uA | tt, 110 C | missed |
| Offset, stretch | +-0.4 uA | -1.46 uA | tt, 110 C | missed |
| Duty error, 20 uA range | 5 pts | 2.01 pts | ff_hot, 50 % | met |
| Duty error, 200 uA range | 2 pts | 1.68 pts | ff_hot, 10 % | met |
| Core power, +1 uA in | 300 uW | 112.8 uW | tt | met |
| Input loop peaking | 3 dB | 0.90 dB where the loop is closed | ff_cold, 200 uA range | no figure at ss_cold and ss_hot |
| Model against transistors | 20 % | | | model not built |
| Power-up, GATE high with VDD below 0.7 V (own row) | 0 events | 0 | every corner | met |
| Power-up at VDD 1.08 V, VDDH 3.0 V and 3.6 V (own row) | 0 events | 0 | every corner | met |
| IN with EN low (own row) | 150 mV | 102.6 mV | ss_hot, 200 uA range | met |
| VDD current with EN low, bias excluded (own row) | 1 uA | 0.46 uA | ff_hot, 200 uA range | met |

The verdict of this run is SIGNOFF OPEN. Every missed row stands in `signoff/pending` with its figure and cause.

![GATE after a 1 uA step at tt](doc/img/delay20.png)

![Function bench at tt](doc/img/function.png)

Both plots are drawn by `make plots` (tools/plots.py), which reruns the delay20 and function benches at tt on the schematic.

## Status

Every block is a first cut on the schematic, with estimated wire loads. The rows that are not met, and every part of the specification that is not built yet (the Python model and its agreement row, the drawn core, the second channel, the planted model and layout faults, the datasheet), stand in `signoff/pending`, which CI prints. The design notes in `doc/notes/` record each failure met on the way and the choices made, and `doc/design_review.rst` lists the faults found in the plan with the bench that covers each one.

## Sign-off

The project needs the `signoff` command (version 1.6 or later) on the PATH, together with ngspice 45 and the IHP SG13G2 kit under `PDK_ROOT`. `signoff run signoff/spordel.toml` runs every bench at the five locked corners, with 30 fixed-seed mismatch samples for the offset, and judges each figure against the locked limits. Its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, which is the state of this first cut.

## Use

On a fresh machine with the tools above, two commands do all the set-up and the work:

| Command | What it does |
|---|---|
| `make function` | Installs the Python packages and runs the whole-chain function bench at the typical corner in both ranges, printing its figures. |
| `make test` | Installs the Python packages, runs the meter's pytest cases, then `signoff run` on each configuration in `signoff/`, and prints the pending list. It fails on SIGNOFF FAIL or ERROR. |

`make sim BENCH=delay20 CORNER=ss_cold` runs one bench at one corner. `make tables` writes the gm/ID and delay tables under `build/tables`, and `make iq-sweep` repeats the follower quiescent-current sweep.

CI runs `.ci/run`, which installs what it uses and calls `make test`. On a fresh clone with an empty HOME it took 15 to 17 minutes on 8 cores in two runs (911 s and 1021 s wall), of which the sign-off run took 837 s and 938 s for its benches and about 70 s for the planted fault.

## Files

| Path | Contents |
|---|---|
| `ip/` | One hand-written SPICE subcircuit per block: cc_bias, cc_input, cc_pushpull, cc_inv, ls_hv, drv_hv, and the levels cc_core and spordel. |
| `bench/` | ngspice testbenches, one per figure, with the common chain in `chain.spice`. |
| `model/meter.py` | Delay, duty, offset and function meters used by the benches, with tests in `tests/`. |
| `signoff/` | The sign-off configuration, the locked limits and the pending list. |
| `tools/` | gm/ID table builder, the quiescent-current sweep and the plots, with the kit paths and locked corners they share in `kit.py`. |
| `doc/` | Design review table and design notes. |
