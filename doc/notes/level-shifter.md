# Level shifter and driver

ls_hv moves A from the core domain to the driver supply, and drv_hv buffers the result onto the gate of the low-side switch. A low (positive input current, EN high) gives GATE high. A high gives GATE low, and A is high whenever EN is low.

## Level shifter

- The level shifter makes the complement of A itself with a small sg13_lv inverter. The two sg13_hv pull-downs (XMn1 on A, XMn2 on its complement) are therefore always driven rail to rail and in opposition, whatever state the core is in.
- The latch PMOS devices are 1 um wide against 8 um pull-downs. The hv NMOS threshold note gives a PMOS to NMOS current ratio per micron of 6.1 at ss_cold (1.08 V on the pull-down gate, 3.6 V across the PMOS), so the width ratio of 8 wins with some margin and the latch needs no current limiting.
- An output inverter gives Y, the complement of the pulled-down latch node y_n. drv_hv inverts three more times, so GATE follows y_n.
- The latch draws no static current. Every static VDDH current of the block is in the VDD-good hold below.

## VDD-good hold

While VDD is invalid the core cannot be trusted to drive A, and both pull-downs can sit off. The hold forces the GATE-low state from the VDDH domain alone.

- A ladder of four equal diode-connected hv PMOS devices (1.2 um by 6 um) sets vdd_ref at VDDH/4, which is 0.75 V at 3.0 V and 0.9 V at 3.6 V.
- XMcompare (two 0.45 um fingers, 2.5 um long) turns vdd_ref into a reference current, and a PMOS mirror of one unit to two sources twice that current into vdd_low. XMsense (two 0.9 um fingers, 2.8 um long), with VDD on its gate, pulls vdd_low down. VDD must therefore pass vdd_ref before vdd_low falls, by 46 mV to 67 mV at 3.0 V and by 65 mV to 97 mV at 3.6 V over the five corners (DC sweep of ls_hv alone, schematic at dc2796d, outside the testbenches). The sizes are set by the mismatch spread of the hold, and the reasons are in the note on the spread of the VDD-good hold.
- With VDD at 0, XMsense is off and the only DC state of vdd_low is high. Two inverters turn vdd_low into vdd_good and hold. When hold is high, XMhold (2 um, about 1 mA at 3.6 V and ss_cold) pulls y_n low against a fully-on latch PMOS, so a latch left with GATE high is flipped.
- Below the hv thresholds (VDDH under about 0.8 V) no node is set by DC current. Each node then takes the share of the VDDH ramp given by its capacitance to VDDH and to VSS. MOS capacitors are placed so that every node on the way to GATE takes its GATE-low level. XMcap lifts y_latch, XMlowcap and XMholdcap lift vdd_low and hold, XMgoodcap holds vdd_good down, and XMycap lifts Y.
- XMycap is the one that matters most. The driver devices are much wider than the level shifter's and wake first. Without XMycap the first driver stage sees Y at about a third of VDDH, and GATE can follow VDDH briefly as VDDH passes 0.8 V to 1 V. It is 2 um by 1.5 um (about 15 fF), because the Y lane of the redrawn cell is longer and at 1.2 um Y sat at 0.4995 of VDDH at ss_cold in the level shifter's own hold testbench.

The hold is released by the VDD-good comparator alone. The core must also be running before A is valid, so GATE rises somewhat later than the release. At ss_cold with VDDH at 3.0 V the release of GATE (0.911 V) is set by the core, not by the detector.

## Driver

drv_hv has three sg13_hv inverters with gate widths (NMOS plus PMOS) of 2.1 um, 8.5 um and 34 um, a taper of about 4. The last stage drives 0.46 pF of switch gate plus 20 fF of wire, a fanout of about 6. The PMOS devices are 2.4 to 2.5 times as wide as the NMOS devices, close to the current ratio of 2.8 at 3.0 V, so rise and fall are similar.

## Power-up testbenches

The powerup testbench runs the whole chain with the bench source network, IBIAS, EN tied high to VDD through 1 kOhm and the real switch load. The input sits at +FS throughout, so GATE high is correct as soon as VDD is valid. VDD edges take 1 us (1.2 V/us at tt). Both supplies and every node start at 0 (`uic`), so no operating point is solved.

- VDDH rises in 1 us with VDD at 0, then VDD rises.
- VDD browns out to 0 with GATE high and returns.
- VDD falls, VDDH falls, then VDD rises with VDDH at 0 and VDDH follows.

powerup_negative runs the same sequence with the input at -FS, where GATE must stay low throughout. Any interval with GATE above 10 % of VDDH (and 1 mV) counts as an event there, whatever VDD is, so a wake-up with GATE high between 0.7 V of VDD and the release of the hold is caught too.

powerup_hold runs only the first 3.8 us of the same sequence (VDDH up, VDD up, the brown-out) and prints the release and hold voltages, for the mismatch spread rows. It prints each figure only from a GATE that rose past 90 % of VDDH and fell below 10 % again, so a hold that never lets go or never engages fails its row.

The three decks cap the time step at 20 ns with a truncation-error tolerance of trtol=1 (note on the spread of the VDD-good hold, run time section).

They print the following.

| Figure | Meaning |
|---|---|
| gate_high_events | Separate intervals with GATE above 10 % of VDDH while VDD is below 0.7 V (at any time in powerup_negative), judged by the power-up rows at 0 |
| gate_worst_v | Highest GATE while VDD is below 0.7 V (at any time in powerup_negative) |
| gate_high_after | 1 if GATE reaches 90 % of VDDH after each of the three power-ups. gate_high_events is printed only then (powerup only) |
| release_vdd | VDD where GATE rises through VDDH/2 on the first power-up (powerup and powerup_hold) |
| hold_vdd | VDD where GATE falls through VDDH/2 in the brown-out (powerup and powerup_hold) |
| iddh_off_ua | Static VDDH current with VDD at 0, at the end of the brown-out (3.8 us to 4.0 us) |
| iddh_on_ua | Static VDDH current with VDD valid and GATE high |

release_vdd and hold_vdd include the lag of the hold and the driver at 1.2 V/us, so they bracket the static detector threshold. The benches do not cover faster VDD falls. iddh_off_ua was taken from 1.1 us to 1.3 us before, where the detector is still settling at the cold corners (1.27 uA there against 0.47 uA settled, ss_cold with VDDH at 3.0 V, old detector).

## Figures

Every block extracted, `signoff sim signoff/spordel.toml powerup powerup_negative powerup_hold -j 2` at dc2796d. The last two columns are powerup_negative's.

| Corner | VDD, VDDH | gate_high_events | gate_worst_v | gate_high_after | release_vdd | hold_vdd | iddh_off_ua | iddh_on_ua | Events at -FS | Worst GATE at -FS |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.2 V, 3.3 V | 0 | 0.034 V | 1 | 0.941 V | 0.857 V | 1.49 | 4.28 | 0 | 0.034 V |
| ss_cold | 1.08 V, 3.6 V | 0 | 0.042 V | 1 | 1.027 V | 0.954 V | 1.74 | 5.07 | 0 | 0.041 V |
| ss_hot | 1.08 V, 3.0 V | 0 | 0.040 V | 1 | 0.873 V | 0.753 V | 0.77 | 2.19 | 0 | 0.039 V |
| ff_cold | 1.32 V, 3.6 V | 0 | 0.031 V | 1 | 1.034 V | 0.973 V | 3.49 | 10.05 | 0 | 0.031 V |
| ff_hot | 1.32 V, 3.6 V | 0 | 0.034 V | 1 | 1.018 V | 0.944 V | 3.29 | 9.18 | 0 | 0.034 V |

The same benches at the lowest core supply and both ends of the driver supply, from the same run. gate_high_after was 1 in every run.

| Corner | VDDH | gate_high_events | gate_worst_v | release_vdd | hold_vdd | iddh_off_ua | iddh_on_ua | Events at -FS | Worst GATE at -FS |
|---|---|---|---|---|---|---|---|---|---|
| tt | 3.0 V | 0 | 0.034 V | 0.863 V | 0.764 V | 0.79 | 2.29 | 0 | 0.033 V |
| tt | 3.6 V | 0 | 0.034 V | 1.018 V | 0.951 V | 2.44 | 6.98 | 0 | 0.034 V |
| ss_cold | 3.0 V | 0 | 0.041 V | 0.911 V | 0.735 V | 0.34 | 0.86 | 0 | 0.041 V |
| ss_cold | 3.6 V | 0 | 0.042 V | 1.027 V | 0.954 V | 1.74 | 5.07 | 0 | 0.041 V |
| ss_hot | 3.0 V | 0 | 0.040 V | 0.873 V | 0.753 V | 0.77 | 2.19 | 0 | 0.039 V |
| ss_hot | 3.6 V | 0 | 0.040 V | 1.015 V | 0.933 V | 1.99 | 5.58 | 0 | 0.039 V |
| ff_cold | 3.0 V | 0 | 0.031 V | 0.864 V | 0.786 V | 1.12 | 3.28 | 0 | 0.031 V |
| ff_cold | 3.6 V | 0 | 0.031 V | 1.030 V | 0.976 V | 3.49 | 10.05 | 0 | 0.031 V |
| ff_hot | 3.0 V | 0 | 0.034 V | 0.856 V | 0.775 V | 1.53 | 4.30 | 0 | 0.034 V |
| ff_hot | 3.6 V | 0 | 0.034 V | 1.012 V | 0.947 V | 3.29 | 9.18 | 0 | 0.034 V |

Ten fixed-seed mismatch samples at tt, ss_hot and ss_cold, VDDH at 3.0 V, from the same run, gave 0 events in every sample of both benches. hold_vdd spread over 0.721 V to 0.769 V. The spread of the hold and of the release over 30 samples, judged by 3 sigma, is in the note on the spread of the VDD-good hold.

The lowest hold is 0.735 V (ss_cold, VDDH at 3.0 V) and the highest release 1.034 V (ff_cold, VDDH at 3.6 V), both because the threshold follows VDDH/4. The VDD-valid VDDH current at the slow corners stays between 0.86 uA and 5.58 uA, inside the 6 uA of the architecture's blocks table. The VDD-off current at ss_cold with VDDH at 3.0 V is 0.34 uA.

Gate edges (10 to 90 %) at 3.0 V from the delay testbench, every block extracted, in `signoff run signoff/spordel.toml` at 132b609: 0.437 ns at ss_cold and 0.552 ns at ss_hot. drv_hv alone gives 0.41 ns to 0.55 ns at 3.0 V in `signoff run signoff/drv_hv.toml`.

The failure of the first version of this block in the power-up testbench, and its fix, are in the note on the power-up hold. The brown-out hold moved once ls_hv was drawn, and its fix is in the note on the brown-out hold of the drawn level shifter. The detector was then resized and redrawn for the mismatch spread of the hold (note on the spread of the VDD-good hold).
