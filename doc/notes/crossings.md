# Crossings

The locked corners tie each process to one end of the supplies and of the passives. The specification's ranges allow other crossings, and `make crossings` runs the shortest benches there, outside CI:

- the core alone: `signoff sim crossings/cc_core_crossings.toml core_delay` (cc_core with its level-shifter load, the drawn core extracted);
- the pair of cores: `signoff sim crossings/cc_core_dual_crossings.toml core_dual_delay` (cc_core_dual extracted, the peak channel stepping while the valley channel sits at -0.6 uA);
- the whole chain: `signoff sim crossings/spordel_crossings.toml delay20 delay200 loop --samples 0` (the drawn core extracted, ls_hv and drv_hv as schematics). The delay benches pass through every block, from IN to GATE, and the loop bench holds the headroom of the input stage. `--samples 0` leaves out the mismatch rows, whose 60 runs per corner do not belong to a crossing.

The configurations include the project's own (signoff/cc_core.toml, signoff/cc_core_dual.toml and signoff/spordel.toml) and add the crossings as corners, at the slow and cold end with the driver supply at both ends, at the fast and hot end at the lowest core supply, and with transistors and passives at opposite ends:

| Crossing | Process | VDD | Temperature | Passives and HBT | VDDH |
|---|---|---|---|---|---|
| ss_cold (locked) | ss | 1.08 V | -20 C | wcs | 3.6 V |
| ss_cold_3v0 | ss | 1.08 V | -20 C | wcs | 3.0 V |
| ff_hot_low | ff | 1.08 V | 110 C | bcs | 3.6 V |
| ff_hot_low_3v0 | ff | 1.08 V | 110 C | bcs | 3.0 V |
| ss_cold_bcs | ss | 1.08 V | -20 C | bcs | 3.6 V |
| ff_cold_wcs | ff | 1.32 V | -20 C | wcs | 3.6 V |

## Figures

From `make crossings CROSSINGS_OUT=` a run folder of its own, on the project with the hysteresis switches on the rail side (see the note on the hysteresis switch kick), drawn core extracted. This run still used the former print-step-limited time step of the delay decks (see the note on the bench time step).

| Crossing | core_delay | delay20 | delay20, gate at 3.0 V | delay200 | Gate edge | Loop, 20 uA range | Loop, 200 uA range | Rest of IN |
|---|---|---|---|---|---|---|---|---|
| ss_cold | 6.34 ns | 7.79 ns | 7.81 ns | 3.83 ns | 0.44 ns | open at 7 points | open at 7 points | 3.6 mV |
| ss_cold_3v0 | 6.34 ns | 7.81 ns | 7.81 ns | 3.86 ns | 0.44 ns | open at 7 points | open at 7 points | 3.6 mV |
| ff_hot_low | 3.48 ns | 4.71 ns | 4.71 ns | 2.25 ns | 0.44 ns | 0.46 dB | 0.14 dB | 1.7 mV |
| ff_hot_low_3v0 | 3.48 ns | 4.71 ns | 4.71 ns | 2.32 ns | 0.44 ns | 0.46 dB | 0.14 dB | 1.7 mV |
| ss_cold_bcs | 5.99 ns | 7.41 ns | 7.44 ns | 3.71 ns | 0.44 ns | open at 7 points | open at 7 points | 3.6 mV |
| ff_cold_wcs | 2.79 ns | 3.57 ns | 3.61 ns | 1.66 ns | 0.34 ns | 0.31 dB | 0.47 dB | 3.4 mV |

- The core has no VDDH pin, so its delay and the loop do not move with VDDH. Only the level shifter and driver see it, and the 20 uA delay grows by 25 ps at 3.0 V.
- At ff_hot_low the loop has one open point in each range, beyond full scale, so the peaking is printed.
- The rest of IN is the worst of the loop's points, against 50 mV for the in_rest row.

## Against the rows

- delay_20u (15 ns), delay_200u (6 ns), gate_edge (2 ns), core_delay_20u (11.1 ns) and in_rest (50 mV) are met at every crossing, and so is the 20 uA delay stretch of 8 ns, with 7.81 ns at ss_cold with the driver at 3.0 V as its worst, the narrowest margin of the run.
- loop_peaking has no figure at the three slow and cold crossings, where the loop opens within full scale, as at the locked ss_cold. The cause and the attempts are those of the locked corner (see the note on the input loop), and the row stands in the pending list already. No block stopped working, and no other row missed, so no new row of our own was added.

## Pair of cores

`signoff sim crossings/cc_core_dual_crossings.toml core_dual_delay --corner ss_cold,ss_cold_3v0,ff_hot_low,ff_hot_low_3v0,ss_cold_bcs,ff_cold_wcs -j 2`, cc_core_dual extracted, run separately from the figures above:

| Crossing | Peak channel delay, IN1 to A1 | A2 edges | IN2 peak to peak |
|---|---|---|---|
| ss_cold | 6.35 ns | 0 | 1.3 uV |
| ss_cold_3v0 | 6.35 ns | 0 | 1.3 uV |
| ff_hot_low | 3.48 ns | 0 | 1.1 uV |
| ff_hot_low_3v0 | 3.48 ns | 0 | 1.1 uV |
| ss_cold_bcs | 5.99 ns | 0 | 1.5 uV |
| ff_cold_wcs | 2.79 ns | 0 | 0.9 uV |

The peak channel's delay equals that of the single core at each crossing, and the valley channel never moves, so both of the pair's rows (11.1 ns and no edge) are met at every crossing.
