# Spread of the VDD-good hold

The VDD-good detector of ls_hv must pull GATE low before VDD falls below 0.7 V in a brown-out, and let it go before VDD reaches the lowest core supply of 1.08 V. Both edges move with mismatch in the detector, and a part that misses either edge 1 % of the time passes a row that only counts events in a few fixed seeds most of the time. We therefore judge the spread itself: the hold and release voltages over 30 fixed-seed samples, by mean less or plus 3 sigma.

## Rows

| Row | Figure | Limit | Corner | VDDH | Samples |
|---|---|---|---|---|---|
| powerup_hold_spread | powerup_hold.hold_vdd | mean - 3 sigma at least 0.7 V | ss_cold | 3.0 V | 30 |
| powerup_release_spread | powerup_hold.release_vdd | mean + 3 sigma at most 1.08 V | ff_cold | 3.6 V | 30 |
| powerup_hold_mismatch, powerup_negative_hold_mismatch | events of the full decks | 0 in every sample | tt, ss_hot, ss_cold | 3.0 V | 10 |
| ls_hold_events (ls_hv alone) | ls_hv_hold.hold_events | 0 | tt, ss_cold, ss_hot, ff_hot | 3.0 V and 3.6 V | none |
| ls_hold_vdd (ls_hv alone) | ls_hv_hold.hold_vdd | at least 0.7 V | tt, ss_cold, ss_hot, ff_hot | 3.0 V and 3.6 V | none |

- The hold is lowest at ss_cold with VDDH at 3.0 V, because vdd_ref is VDDH/4 and the detector's current is smallest there, so its brown-out lag is largest.
- The release is highest at ff_cold with VDDH at 3.6 V, where the static threshold is highest (0.997 V) and VDD ramps fastest (1.32 V in 1 us). The nominal runs of all five corners are in the note on the level shifter.
- powerup_hold runs the first 3.8 us of the power-up sequence (VDDH up, VDD up, one brown-out) with +FS in. It prints a figure only from a measured crossing of GATE through VDDH/2, and only if GATE rose past 90 % of VDDH before the brown-out and fell below 10 % after it, so a hold that never lets go or never engages leaves its row without a figure. For the same seed it gives the same hold and release as the full powerup deck to within 1 uV (samples 1 to 10 at ss_cold, run below).
- The level shifter's own hold rows catch a drawing fault in the detector without the chain. ls_hold_vdd takes the VDD at which Y rises through VDDH/2 in the brown-out.

## Figures

Every block extracted, `signoff sim signoff/spordel.toml powerup_hold -j 2`.

| Detector | Commit | Hold at ss_cold, 3.0 V: mean, sigma, mean - 3 sigma | Release at 3.6 V: corner, mean, sigma, mean + 3 sigma |
|---|---|---|---|
| before | 5c4dc02 | 0.7346 V, 22.4 mV, 0.6675 V (missed) | ff_hot, 1.0179 V, 20.3 mV, 1.0787 V |
| now | dc2796d | 0.7370 V, 8.7 mV, 0.7109 V | ff_cold, 1.0363 V, 6.3 mV, 1.0551 V |

Before the change the release was highest at ff_hot (1.020 V nominal against 0.999 V at ff_cold). The detector now leaves 11 mV above the hold limit and 25 mV below the release limit. The sigma of a 30-sample estimate is itself uncertain by about 13 %, which is 3 mV to 4 mV on 3 sigma.

## Detector

The spread came from the detector's small devices, and the hold's sigma at ss_cold with VDDH at 3.0 V splits as follows. Each group is the only one with mismatch in a run of the schematic (mm_ok=0 on every other device of ls_hv, on a copy outside the project, `--schematic`, 30 samples).

| Group | Before: sizes | Before: sigma | Now: sizes | Now: sigma |
|---|---|---|---|---|
| XMcompare | 0.6/1 | 17.2 mV with XMsense | 2 x 0.45/2.5 | 7.0 mV |
| XMsense | 0.45/1 | (with XMcompare) | 2 x 0.9/2.8 | 3.2 mV |
| XMmirror1, XMmirror2 | 1/1, 1/1 | 6.1 mV | 1/3, 2 x 1/3 | 2.5 mV |
| ladder, four diodes | 0.3/2 each | 6.7 mV | 1.2/6 each | 2.1 mV |
| all of ls_hv | | 22.9 mV | | 9.2 mV |

Sizes are W/L in um per finger. The runs were made on the schematics of eae95e0 and dc2796d.

Three constraints set the sizes.

- Current. The detector may draw 6 uA from VDDH at the slow corners (architecture, blocks table), and the old one drew 5.77 uA at ss_hot with VDDH at 3.6 V. The area of XMcompare can grow only with its length at a fixed W/L, and a long hv NMOS carries much less current when cold. At 2.5 um, in 0.45 um fingers, it keeps the most current at ss_cold with VDDH at 3.0 V for its share at 3.6 V.
- Lag. In the brown-out vdd_low must charge by about 1 V from the mirror's current, which is under 1 uA at ss_cold with VDDH at 3.0 V, so the hold lags the static threshold by about 40 mV on the schematic and 60 mV extracted. The mirror now sources twice the reference current into vdd_low (one unit to two), so two thirds of the detector's current charge vdd_low, against half before. The 4.7 fF of wiring on vdd_low alone costs 20 mV of hold (the hold at ss_cold rises from 0.729 V to 0.749 V with every wiring capacitor on vdd_low removed from a copy of the extracted netlist of 19caf3a).
- Offset. The old detector set its offset by making XMsense 3/4 of XMcompare. A current ratio costs more VDD in strong inversion than in weak inversion, so that offset was 35 mV at ss_cold with VDDH at 3.0 V and 90 mV at ff_hot with VDDH at 3.6 V, and raising it to lift the hold lifted the release about three times as much. XMsense now differs from XMcompare in finger width and length, which gives an offset of 46 mV to 67 mV at 3.0 V and 65 mV to 97 mV at 3.6 V over the corners (DC sweep of ls_hv alone, schematic at dc2796d, outside the testbenches).

The first hold inverter's NMOS went from 0.5 um to 0.8 um and XMholdp from 0.6 um to 1.2 um, so the stages after vdd_low add only 1 mV of lag. The vdd_good drop keeps 1 um more from the vdd_low gate drops beside it, because vdd_good falls as vdd_low rises.

The VDD-valid VDDH current at the slow corners is now 0.86 uA to 5.58 uA, against 0.94 uA to 5.77 uA before (full powerup deck, runs below).

## Attempts

Each attempt was drawn, extracted and run with `signoff sim signoff/spordel.toml powerup_hold -j 2` at its commit. The release row ran at ff_hot until 292111d.

| Attempt | Commit | Change | Hold: mean, sigma, mean - 3 sigma | Release: mean, sigma, mean + 3 sigma |
|---|---|---|---|---|
| 1 | 21a70a5 | XMcompare 2 x 0.45/2.5, XMsense 4 x 0.45/3.2, mirror one unit to two (1/2), ladder 0.6/4, columns reordered so vdd_low spans three | 0.7198 V, 9.3 mV, 0.6918 V (missed) | 1.0308 V, 6.4 mV, 1.0501 V |
| 2 | 19caf3a | XMsense 2 x 0.45/1.6, mirror units 1/3, XMycap 2/1.2 | 0.7288 V, 9.3 mV, 0.7008 V | 1.0139 V, 8.5 mV, 1.0393 V |
| 3 | b30359a | XMsense 2 x 0.45/1.7, first hold inverter and XMholdp stronger, ladder 1.2/6, vdd_good drop moved off | 0.7329 V, 10.1 mV, 0.7025 V | 1.0339 V, 9.6 mV, 1.0626 V |
| 4, kept | 292111d | XMsense 2 x 0.9/2.8, XMycap 2/1.5 | 0.7370 V, 8.7 mV, 0.7109 V | ff_cold: 1.0363 V, 6.3 mV, 1.0551 V |
| 5 | 292111d with XMsense 2.9 um long | XMsense 2 x 0.9/2.9 | 0.7399 V, 9.8 mV, 0.7106 V | ff_cold: 1.0457 V, 7.0 mV, 1.0668 V |

- Attempt 1 cut the spread to 9.3 mV but lost 15 mV of hold. Its four-finger XMsense put a long drain strap on vdd_low (6.3 fF of wiring against 4.8 fF before), and the hold moved from 0.753 V on the schematic to 0.722 V extracted.
- Attempts 2 and 3 met the hold row by 0.8 mV and 2.5 mV.
- Attempt 4 moved the highest release from ff_hot to ff_cold, so the release row now runs there (1.035 V nominal against 1.018 V at ff_hot).
- Attempt 5 lifted the hold by 3 mV and the release by 10 mV, and its larger sigma left no more margin at the hold than attempt 4, so it was not kept.

The delay of the chain moved by 32 ps to 42 ps, with Y now carrying a larger XMycap and a longer lane (`signoff sim signoff/spordel.toml delay20 delay200 --corner tt,ss_cold -j 2` at 5c4dc02 and dc2796d, every block extracted).

| Figure | Corner | Before | Now |
|---|---|---|---|
| delay20 delay_ns | tt | 4.880 ns | 4.918 ns |
| delay20 delay_ns | ss_cold | 8.365 ns | 8.396 ns |
| delay20 delay_ns, VDDH 3.0 V | ss_cold | 8.381 ns | 8.416 ns |
| delay20 edge_ns, VDDH 3.0 V | ss_cold | 0.437 ns | 0.437 ns |
| delay200 delay_ns | tt | 2.400 ns | 2.432 ns |
| delay200 delay_ns | ss_cold | 4.146 ns | 4.178 ns |
| delay200 delay_ns, worst of 30 samples at -20 C | ss_cold | 4.366 ns | 4.383 ns |

ls_hv is now 88.95 um by 17.07 um (1518 um2), against 61.69 um by 17.07 um, and grows to the right. The VSS rail, the VDDH rail and the Y lane keep their heights, and Y still leaves on the right edge. `signoff run signoff/ls_hv.toml -j 2` at ee6348a gives 0 DRC errors, an LVS match, 0 hold events at every corner and both ends of VDDH, and a hold of 0.732 V at the lowest (ss_cold, VDDH at 3.0 V).

## Run time

The power-up decks held their step to 0.5 ns over the whole 9.4 us, so a full run cost about 38 CPU-s. They now cap the step at 20 ns and tighten the truncation error to trtol=1, so ngspice keeps short steps wherever GATE, the hold or the core move and takes long ones on the flat stretches. A full run costs 4 to 9 CPU-s and a powerup_hold run about 3.7 CPU-s.

On the old detector the two decks' figures hardly move (`signoff sim signoff/spordel.toml powerup powerup_negative -j 2` at eae95e0 with the old decks and at 5c4dc02 with the new ones, 70 runs each): every event count stays 0, release_vdd moves by 0.4 mV at most, hold_vdd by 0.23 mV, iddh_on_ua by 0.7 nA and gate_worst_v by 1.8 mV. With XMhold removed from the extracted ls_hv of 5c4dc02, both decks count 3 events at tt and at ff_cold, so the longer steps do not hide a wake-up with GATE high.

CPU-seconds per row, as the sum of the run times of the single-thread runs, from the same runs and from `signoff sim signoff/spordel.toml powerup powerup_negative powerup_hold -j 2` at dc2796d:

| Row | Runs before | CPU-s before | Runs now | CPU-s now |
|---|---|---|---|---|
| powerup | 5 | 196 | 5 | 32 |
| powerup_supply_ends | 10 | 401 | 10 | 63 |
| powerup_negative | 5 | 174 | 5 | 24 |
| powerup_negative_supply_ends | 10 | 397 | 10 | 47 |
| powerup_hold_mismatch | 20 | 756 | 30 | 221 |
| powerup_negative_hold_mismatch | 20 | 770 | 30 | 146 |
| powerup_hold_spread | | | 30 | 116 |
| powerup_release_spread | | | 30 | 109 |
| All power-up rows | 70 | 2694 | 150 | 759 |

The level shifter's own hold rows run 8 runs of ls_hv alone in place of 4, about 47 CPU-s (`signoff run signoff/ls_hv.toml -j 2` at ee6348a).
