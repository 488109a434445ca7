# Well loads

The PMOS followers of cc_core share one n-well on IN and the PMOS replicas one on X, and three of the level shifter's reference diodes sit in wells of their own on ref_1, ref_2 and vdd_ref. The kit's Magic extraction rules leave the well-to-substrate capacitance out, so no extracted netlist carries these loads, and the benches saw none of them until now.

## Load

`layout/cc_core.py --wells` and `layout/ls_hv.py --wells` (both run by `make layout`) take the area and perimeter of each drawn well after merging and write one kit `cparasitic` capacitor per well into `bench/cc_core_wells.spice` and `bench/ls_hv_wells.spice`. The benches hang them on the nets from outside the cell, where LVS never sees them, in `bench/fixture.spice`, `bench/powerup.spice`, `bench/dual_chain.spice` and the core's own benches. The model's block simulations include the same fixture.

The kit has no model of a plain n-well junction. The figures are those of the n-well to substrate junction in its isolation-box diode (ddnwpsub in the kit's diode library): 70.13 aF/um2 with a grading voltage of 0.3357 V and exponent 0.3874 for the area, 471.3 aF/um with 0.6372 V and 0.2843 for the perimeter, and a fixed corner term of 14.4 um at 389.8 aF/um with 0.51 V and 0.3029. Each term is graded from its zero-bias value at the well's rest bias, VDD/2 for IN and X and 3/4, 1/2 and 1/4 of VDDH for the ladder. The temperature dependence of the junction is left out. The diode itself is not used (note on the kit diode as the well load).

| Well | Area | Perimeter | Capacitance |
|---|---|---|---|
| IN, PMOS followers | 73.89 um2 | 59.24 um | 31.5 fF at VDD 1.08 V, 30.6 fF at 1.32 V |
| X, PMOS replicas | 38.09 um2 | 33.20 um | 19.5 fF at VDD 1.08 V, 18.9 fF at 1.32 V |
| ref_1, ref_2, vdd_ref, one diode each | 12.65 um2 | 14.36 um | 7.8 fF to 10.3 fF over VDDH 3.0 V to 3.6 V |

The fixed corner term is 5.6 fF of each figure, which is most of a ladder well's load.

## Effect

The same runs of the chain at 132b609, with the loads in the fixture and with them removed from a copy (`signoff sim signoff/spordel.toml delay20 loop --corner tt,ss_cold,ff_cold -j 3`), every block extracted:

| Figure | Without the wells | With the wells |
|---|---|---|
| delay20, tt | 4.68 ns | 4.88 ns |
| delay20, ss_cold | 7.90 ns | 8.36 ns |
| delay20, ff_cold | 3.36 ns | 3.47 ns |
| Loop peaking, 20 uA range, tt | 0.69 dB | 0.85 dB |
| Loop peaking, 20 uA range, ff_cold | 0.43 dB | 0.79 dB |
| Loop peaking, 200 uA range, ff_cold | 0.55 dB | 0.56 dB |

The figures with the wells are those of `signoff run signoff/spordel.toml` at 132b609. The load on IN slows the 20 uA delay by 3 % to 6 % and lowers the damping of the 20 uA loop, whose IN pole it moves. The 200 uA range, whose followers are ten times stronger, barely moves. The 20 uA delay at ss_cold now misses the 8 ns stretch row, which is printed as missed and gates nothing. Nothing was retuned for it.
