# Level shifter and driver

ls_hv moves A from the core domain to the driver supply, and drv_hv buffers the result onto the gate of the low-side switch. A low (positive input current, EN high) gives GATE high. A high gives GATE low, and A is high whenever EN is low.

## Level shifter

- The level shifter makes the complement of A itself with a small sg13_lv inverter. The two sg13_hv pull-downs (XMn1 on A, XMn2 on its complement) are therefore always driven rail to rail and in opposition, whatever state the core is in.
- The latch PMOS devices are 1 um wide against 8 um pull-downs. The hv NMOS threshold note gives a PMOS to NMOS current ratio per micron of 6.1 at ss_cold (1.08 V on the pull-down gate, 3.6 V across the PMOS), so the width ratio of 8 wins with some margin and the latch needs no current limiting.
- An output inverter gives Y, the complement of the pulled-down latch node y_n. drv_hv inverts three more times, so GATE follows y_n.
- The latch draws no static current. Every static VDDH current of the block is in the VDD-good hold below.

## VDD-good hold

While VDD is invalid the core cannot be trusted to drive A, and both pull-downs can sit off. The hold forces the GATE-low state from the VDDH domain alone.

- A ladder of four equal diode-connected hv PMOS devices sets vdd_ref at VDDH/4, which is 0.75 V at 3.0 V and 0.9 V at 3.6 V.
- XMcompare turns vdd_ref into a reference current of about 2 uA at tt, and a 1:1 PMOS mirror sources it into vdd_low. XMsense, with VDD on its gate and 3/4 of the width of XMcompare, pulls vdd_low down. Both are 1 um long, so that the detector keeps up with a brown-out (note on the brown-out hold of the drawn level shifter). VDD must therefore pass vdd_ref by some tens of millivolts before vdd_low falls.
- With VDD at 0, XMsense is off and the only DC state of vdd_low is high. Two inverters turn vdd_low into vdd_good and hold. When hold is high, XMhold (2 um, about 1 mA at 3.6 V and ss_cold) pulls y_n low against a fully-on latch PMOS, so a latch left with GATE high is flipped.
- Below the hv thresholds (VDDH under about 0.8 V) no node is set by DC current. Each node then takes the share of the VDDH ramp given by its capacitance to VDDH and to VSS. MOS capacitors are placed so that every node on the way to GATE takes its GATE-low level. XMcap lifts y_latch, XMlowcap and XMholdcap lift vdd_low and hold, XMgoodcap holds vdd_good down, and XMycap lifts Y.
- XMycap is the one that matters most. The driver devices are much wider than the level shifter's and wake first. Without XMycap the first driver stage sees Y at about a third of VDDH, and GATE can follow VDDH briefly as VDDH passes 0.8 V to 1 V.

The hold is released by the VDD-good comparator alone. The core must also be running before A is valid, so GATE rises somewhat later than the release.

## Driver

drv_hv has three sg13_hv inverters with gate widths (NMOS plus PMOS) of 2.1 um, 8.5 um and 34 um, a taper of about 4. The last stage drives 0.46 pF of switch gate plus 20 fF of wire, a fanout of about 6. The PMOS devices are 2.4 to 2.5 times as wide as the NMOS devices, close to the current ratio of 2.8 at 3.0 V, so rise and fall are similar.

## Power-up testbenches

The powerup testbench runs the whole chain with the bench source network, IBIAS, EN tied high to VDD through 1 kOhm and the real switch load. The input sits at +FS throughout, so GATE high is correct as soon as VDD is valid. VDD edges take 1 us (1.2 V/us at tt). Both supplies and every node start at 0 (`uic`), so no operating point is solved.

- VDDH rises in 1 us with VDD at 0, then VDD rises.
- VDD browns out to 0 with GATE high and returns.
- VDD falls, VDDH falls, then VDD rises with VDDH at 0 and VDDH follows.

powerup_negative runs the same sequence with the input at -FS, where GATE must stay low throughout. Any interval with GATE above 10 % of VDDH (and 1 mV) counts as an event there, whatever VDD is, so a wake-up with GATE high between 0.7 V of VDD and the release of the hold is caught too.

They print the following.

| Figure | Meaning |
|---|---|
| gate_high_events | Separate intervals with GATE above 10 % of VDDH while VDD is below 0.7 V (at any time in powerup_negative), judged by the power-up rows at 0 |
| gate_worst_v | Highest GATE while VDD is below 0.7 V (at any time in powerup_negative) |
| gate_high_after | 1 if GATE reaches 90 % of VDDH after each of the three power-ups. gate_high_events is printed only then (powerup only) |
| release_vdd | VDD where GATE rises through VDDH/2 on the first power-up |
| hold_vdd | VDD where GATE falls through VDDH/2 in the brown-out |
| iddh_off_ua, iddh_on_ua | Static VDDH current with VDD at 0, and with VDD valid and GATE high |

release_vdd and hold_vdd include the lag of the hold and the driver at 1.2 V/us, so they bracket the static detector threshold. The benches do not cover faster VDD falls.

## Figures

Every block extracted, `signoff sim signoff/spordel.toml powerup powerup_negative -j 8` at 132b609. The last two columns are powerup_negative's.

| Corner | VDD, VDDH | gate_high_events | gate_worst_v | gate_high_after | release_vdd | hold_vdd | iddh_off_ua | iddh_on_ua | Events at -FS | Worst GATE at -FS |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.2 V, 3.3 V | 0 | 0.034 V | 1 | 0.919 V | 0.855 V | 2.32 | 4.56 | 0 | 0.033 V |
| ss_cold | 1.08 V, 3.6 V | 0 | 0.041 V | 1 | 0.988 V | 0.937 V | 2.82 | 5.59 | 0 | 0.040 V |
| ss_hot | 1.08 V, 3.0 V | 0 | 0.040 V | 1 | 0.869 V | 0.757 V | 1.04 | 2.05 | 0 | 0.039 V |
| ff_cold | 1.32 V, 3.6 V | 0 | 0.031 V | 1 | 0.999 V | 0.958 V | 5.90 | 11.62 | 0 | 0.030 V |
| ff_hot | 1.32 V, 3.6 V | 0 | 0.034 V | 1 | 1.020 V | 0.964 V | 5.09 | 9.92 | 0 | 0.034 V |

The same benches at the lowest core supply and both ends of the driver supply, from the same run. gate_high_after was 1 in every run.

| Corner | VDDH | gate_high_events | gate_worst_v | release_vdd | hold_vdd | Events at -FS | Worst GATE at -FS |
|---|---|---|---|---|---|---|---|
| tt | 3.0 V | 0 | 0.034 V | 0.848 V | 0.762 V | 0 | 0.033 V |
| tt | 3.6 V | 0 | 0.034 V | 0.998 V | 0.950 V | 0 | 0.033 V |
| ss_cold | 3.0 V | 0 | 0.040 V | 0.912 V | 0.738 V | 0 | 0.040 V |
| ss_cold | 3.6 V | 0 | 0.041 V | 0.988 V | 0.937 V | 0 | 0.040 V |
| ss_hot | 3.0 V | 0 | 0.040 V | 0.869 V | 0.757 V | 0 | 0.039 V |
| ss_hot | 3.6 V | 0 | 0.040 V | 1.010 V | 0.945 V | 0 | 0.039 V |
| ff_cold | 3.0 V | 0 | 0.031 V | 0.829 V | 0.774 V | 0 | 0.030 V |
| ff_cold | 3.6 V | 0 | 0.031 V | 0.995 V | 0.960 V | 0 | 0.030 V |
| ff_hot | 3.0 V | 0 | 0.034 V | 0.849 V | 0.784 V | 0 | 0.034 V |
| ff_hot | 3.6 V | 0 | 0.034 V | 1.015 V | 0.968 V | 0 | 0.034 V |

Ten fixed-seed mismatch samples of the hold at tt and ss_hot, VDDH at 3.0 V, from the same run, gave 0 events in every sample of both benches. release_vdd spread over 0.838 V to 0.883 V and hold_vdd over 0.721 V to 0.787 V. The mismatch rows run at 3.0 V only, where the hold sits closest to 0.7 V.

Two margins are small, mainly because the threshold follows VDDH/4. At 3.0 V on VDDH the lowest hold is 0.721 V (ss_hot, sample 9), 21 mV above the 0.7 V limit of the testbench. At 3.6 V GATE rises by 1.02 V of VDD at the latest (ff_hot), 60 mV under the lowest core supply.

Gate edges (10 to 90 %) at 3.0 V from the delay testbench, every block extracted, in `signoff run signoff/spordel.toml` at 132b609: 0.437 ns at ss_cold and 0.552 ns at ss_hot. drv_hv alone gives 0.41 ns to 0.55 ns at 3.0 V in `signoff run signoff/drv_hv.toml`.

The failure of the first version of this block in the power-up testbench, and its fix, are in the note on the power-up hold. The brown-out hold moved once ls_hv was drawn, and its fix is in the note on the brown-out hold of the drawn level shifter.
