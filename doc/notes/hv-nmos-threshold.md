# sg13_hv_nmos threshold and the level shifter

The level shifter's NMOS pull-downs are sg13_hv devices driven from the core domain. At ss_cold their gate sees at most 1.08 V, while the cross-coupled PMOS latch above them is supplied from up to 3.6 V. This note gives the threshold that sets their overdrive and the current they can oppose the latch with.

## Thresholds

The figures below come from the gm/ID tables, which are DC sweeps of single devices (W = 1 um, one finger) at each corner, with VDS = 1.65 V for sg13_hv and 0.6 V for sg13_lv and the body at the source. The threshold is the gate voltage at which ID = 100 nA x W/L. They are produced by `python3 tools/sizing_tables.py --out build/tables --jobs 2` and read from `build/tables/summary.txt` and the `gmid_*.csv` files.

| Corner | Models, temperature | hv NMOS, L = 0.45 um | hv NMOS, L = 0.9 um | lv NMOS, L = 0.13 um |
|---|---|---|---|---|
| ss_cold | ss, -20 C | 0.669 V | 0.665 V | 0.498 V |
| tt | tt, 27 C | 0.565 V | 0.581 V | 0.399 V |
| ff_hot | ff, 110 C | 0.421 V | 0.452 V | 0.268 V |

The hv NMOS threshold is 0.15 V to 0.17 V above the lv NMOS at every corner and depends little on length. It is lower than the 0.8 V assumed when the level shifter was first sized, so a pull-down at ss_cold still has about 0.41 V of overdrive and runs in strong inversion (gm/ID of 4.4 /V at VGS = 1.08 V).

## Drive against the latch

The same sweeps give the current per micron of a pull-down with the core supply on its gate and of a latch PMOS with the full driver supply across its gate. Both are at |VDS| = 1.65 V and L = 0.45 um, so the ratio is a first estimate of the width ratio that the pull-down must exceed to flip a plain cross-coupled latch.

| Corner | VDD, VDDH | hv NMOS ID/W at VGS = VDD | hv PMOS ID/W at VSG = VDDH | PMOS to NMOS ratio |
|---|---|---|---|---|
| ss_cold | 1.08 V, 3.6 V | 30.3 uA/um | 185 uA/um | 6.1 |
| tt | 1.2 V, 3.3 V | 55.3 uA/um | 188 uA/um | 3.4 |
| ff_hot | 1.32 V, 3.6 V | 75.9 uA/um | 217 uA/um | 2.9 |

ss_cold is the worst case by a factor of about two. A plain latch there needs pull-downs more than six times as wide as the latch PMOS, and that width loads A. A current-limited latch, or lv pull-downs under sg13_hv cascodes, avoids it. The ratio is taken at one VDS, so the sizing must be confirmed in the level shifter's own bench at ss_cold with the 3.6 V driver supply.

Each figure of this note was run on the project as it stood when the figure was committed: ff47673.
