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

RESULTS_TABLE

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

CI runs `.ci/run`, which installs what it uses and calls `make test`. CI_TIME

## Files

| Path | Contents |
|---|---|
| `ip/` | One hand-written SPICE subcircuit per block: cc_bias, cc_input, cc_pushpull, cc_inv, ls_hv, drv_hv, and the levels cc_core and spordel. |
| `bench/` | ngspice testbenches, one per figure, with the common chain in `chain.spice`. |
| `model/meter.py` | Delay, duty, offset and function meters used by the benches, with tests in `tests/`. |
| `signoff/` | The sign-off configuration, the locked limits and the pending list. |
| `tools/` | gm/ID table builder and the quiescent-current sweep. |
| `doc/` | Design review table and design notes. |
