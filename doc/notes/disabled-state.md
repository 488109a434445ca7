# Disabled state

With EN low every bias node is parked at its off rail and the followers stop, so nothing in the core controls IN any more. The bench's input current keeps flowing, and through 100 kOhm alone a full-scale current would need far more than the supply. IN would then ride up until the parked PMOS followers conduct again, near VDD plus a threshold, and that voltage would sit on the sg13_lv gates of the input inverter.

## IN pull-down

cc_input holds IN at VSS while EN is low (XNIN, 4 um by 0.13 um, gate on ENB). It is sized to sink 1.8 FS of the 200 uA range (360 uA) with IN well below every sg13_lv threshold, so the input inverter and inv1 sit fully off instead of at their trip points. With IN at VSS the input inverter's output is pulled high by its enable device, inv1 and inv2 are gated by EN, and A is high.

## Range units left on

The first run of the function bench in the 200 uA range showed 14 uA from VDD with EN low and -FS in, and 2 uA with +FS in.

- Cause: the range NMOS followers take their gates from GN through a PMOS pass device (XPSN). With EN low, GN is parked at VSS, but a PMOS can only pull GNU down to about one threshold above VSS. The nine range units then conduct from VDD into IN, which the input current holds slightly below VSS.
- Fix: in cc_pushpull the range switches are driven by the NAND of RANGE and EN, so the range gates are parked (GNU at VSS, GPU at VDD) whenever the channel is disabled.

## Figures

Function bench, tt, schematic, after the fix (`signoff sim signoff/spordel.toml function --corner tt`). IN is taken 50 ns after EN falls, at +FS, +1.8 FS, zero and -FS in. The VDD current excludes the 10 uA bench bias current, which still flows from VDD into the IBIAS pin through the reference diode while EN is low. The bias source of the regulator is expected to switch it off with the channel.

| Range | Worst IN from VSS | Input at the worst | VDD current, worst |
|---|---|---|---|
| 20 uA | 7.0 mV | +1.8 FS | 6 nA |
| 200 uA | 64 mV | +1.8 FS | 7 nA |

The rows disabled_in (150 mV, under the sg13_lv NMOS threshold of 0.27 V at ff_hot) and disabled_current (1 uA) hold these at every corner.

Each figure of this note was run on the project as it stood when the figure was committed: 1ea6819.
