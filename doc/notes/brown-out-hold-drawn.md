# Brown-out hold of the drawn level shifter

With ls_hv drawn and extracted, two power-up rows failed in the whole run of the chain (`signoff run signoff/spordel.toml` at 790251b). powerup_supply_ends counted 2 events at ss_cold with VDD at 1.08 V and VDDH at 3.0 V, and powerup_hold_mismatch counted 2 events in samples 3 and 9 at tt and at ss_hot. In the failing runs GATE fell in the brown-out only once VDD was down to 0.68 V to 0.70 V, against the 0.70 V of the bench. The schematic had given 0.72 V in the same bench at ss_cold.

## Cause

The detector's static threshold had not moved. A DC sweep of ls_hv alone at ss_cold and 3.0 V puts vdd_low through 1 V at 0.771 V of VDD, both on the schematic and on the extracted netlist. The lag behind a 1.08 V/us fall had grown, from 49 mV on the schematic to 79 mV on the extracted netlist.

- The layout added 6.1 fF of wiring on vdd_low, where the schematic has none. Most of it was coupling from the vdd_low lane to its neighbours, the Y lane (1.27 fF) and the VDD lane (1.33 fF), and to vdd_good (0.84 fF), which falls as vdd_low rises.
- The comparator pair (XMcompare and XMsense, 2 um long) runs in moderate inversion, so XMsense's current halves only over 86 mV of VDD, and the net current that lifts vdd_low builds slowly.

Runs on copies of the extracted netlist at ss_cold, VDD at 1.08 V and VDDH at 3.0 V, the power-up bench's brown-out:

| Change | GATE falls at VDD |
|---|---|
| none | 0.692 V |
| couplings of vdd_low to Y, VDD and vdd_good removed | 0.716 V |
| the same, both comparator devices twice as wide | 0.715 V |
| the same, both comparator devices 1 um long at the same width | 0.741 V |
| schematic of ls_hv in place of the extracted one | 0.722 V |

Twice the width gives twice the current but also twice the gate capacitance of XMsense on vdd_low, so it gains nothing. Half the length doubles the current at the same width and halves the capacitance.

## Fix

- The vdd_low lane moves to a lane whose neighbours end before it begins.
- XMcompare and XMsense are 1 um long. XMsense is 3/4 of XMcompare's width, not 5/6, which raises the static threshold by about 15 mV and places the window between the two limits of the bench.

With the fix (`signoff sim signoff/spordel.toml powerup powerup_negative -j 8` at 132b609, every block extracted), every power-up row gives 0 events. The lowest hold is 0.721 V (ss_hot, VDDH at 3.0 V, sample 9) and the highest release is 1.020 V (ff_hot, VDDH at 3.6 V), against 0.7 V and the 1.08 V of the lowest core supply. The static VDDH current with VDD valid rises from 2.4 uA to 4.6 uA at tt, and to 11.6 uA at ff_cold.

The detector of this fix held the brown-out only 35 mV above 0.7 V at ss_cold with VDDH at 3.0 V, against 3 sigma of 67 mV of mismatch. It was resized and redrawn for that spread, and the sizes above are replaced (note on the spread of the VDD-good hold).
