# Crossings

The locked corners tie each process to one end of the supplies and of the passives. The specification's ranges allow other crossings, and `make crossings` runs the shortest benches there, outside CI:

- the core alone: `signoff sim crossings/cc_core_crossings.toml core_delay` (cc_core with its level-shifter load, the drawn core extracted with its wells);
- the pair of cores: `signoff sim crossings/cc_core_dual_crossings.toml core_dual_delay` (cc_core_dual extracted, the peak channel stepping while the valley channel sits at -0.6 uA);
- the whole chain: `signoff sim crossings/spordel_crossings.toml delay20 delay200 loop --samples 0` (every block extracted, with the drawn wells). The delay benches pass through every block, from IN to GATE, and the loop bench holds the headroom of the input stage. `--samples 0` leaves out the mismatch rows, whose 60 runs per corner do not belong to a crossing.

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

From `make crossings` at 132b609, every block extracted with the drawn wells as loads. The target exits non-zero, because the loop_peaking row gets no figure at the slow and cold crossings, as at the locked ss_cold.

| Crossing | core_delay | delay20 | delay20, gate at 3.0 V | delay200 | Gate edge | Loop, 20 uA range | Loop, 200 uA range | Rest of IN |
|---|---|---|---|---|---|---|---|---|
| ss_cold | 6.81 ns | 8.36 ns | 8.38 ns | 4.15 ns | 0.44 ns | open at 7 points | open at 7 points | 3.7 mV |
| ss_cold_3v0 | 6.81 ns | 8.38 ns | 8.38 ns | 4.16 ns | 0.44 ns | open at 7 points | open at 7 points | 3.7 mV |
| ff_hot_low | 3.68 ns | 4.92 ns | 4.90 ns | 2.39 ns | 0.43 ns | 0.71 dB | 0.26 dB | 1.0 mV |
| ff_hot_low_3v0 | 3.68 ns | 4.90 ns | 4.90 ns | 2.45 ns | 0.43 ns | 0.71 dB | 0.26 dB | 1.0 mV |
| ss_cold_bcs | 6.38 ns | 7.92 ns | 7.94 ns | 3.99 ns | 0.43 ns | open at 7 points | open at 7 points | 3.7 mV |
| ff_cold_wcs | 2.93 ns | 3.69 ns | 3.72 ns | 1.73 ns | 0.34 ns | 0.68 dB | 0.48 dB | 4.0 mV |

- The core has no VDDH pin, so its delay and the loop do not move with VDDH. Only the level shifter and driver see it, and the 20 uA delay moves by at most 32 ps at 3.0 V.
- At ff_hot_low the loop has one open point in each range, beyond full scale, so the peaking is printed.
- The rest of IN is the worst of the loop's points, against 50 mV for the in_rest row. The gate edge is the worse of the two driver supplies.

## Against the rows

The benches that ran at the crossings are core_delay, core_dual_delay, delay20, delay200 and loop. Their rows stand as follows.

- delay_20u (15 ns), delay_200u (6 ns), gate_edge (2 ns), core_delay_20u (11.1 ns), core_dual_delay_20u (11.1 ns), core_dual_quiet_edges (0) and in_rest (50 mV) are met at every crossing.
- The 20 uA delay stretch of 8 ns is missed at ss_cold and ss_cold_3v0 (8.38 ns), as at the locked ss_cold, and met at the other crossings. It gates nothing.
- loop_peaking has no figure at the three slow and cold crossings, where the loop opens within full scale, as at the locked ss_cold. The cause and the attempts are those of the locked corner (see the note on the input loop), and the row stands in the pending list already.

No other bench (function, duty, offset, power-up, the second channel's) was run at the crossings.

## Pair of cores

From the same run, `signoff sim crossings/cc_core_dual_crossings.toml core_dual_delay`, cc_core_dual extracted with the wells of both cores:

| Crossing | Peak channel delay, IN1 to A1 | A2 edges | IN2 peak to peak |
|---|---|---|---|
| ss_cold | 6.81 ns | 0 | 1.3 uV |
| ss_cold_3v0 | 6.81 ns | 0 | 1.3 uV |
| ff_hot_low | 3.68 ns | 0 | 1.0 uV |
| ff_hot_low_3v0 | 3.68 ns | 0 | 1.0 uV |
| ss_cold_bcs | 6.38 ns | 0 | 1.5 uV |
| ff_cold_wcs | 2.93 ns | 0 | 0.9 uV |

The peak channel's delay equals that of the single core at each crossing, and the valley channel never moves, so both of the pair's rows are met at every crossing.
