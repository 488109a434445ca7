# Bench time step

The delay, offset and duty decks ran their transient with no maximum internal step, so ngspice held every step to the print step (20 ps in the delay decks, 50 ps in the offset and duty decks) over the whole record, flat stretches included. A delay run took about 50 s on the schematic and about 80 s with the core extracted, and the delay200 mismatch row adds 60 such runs to CI, which would have brought CI close to its 30 minutes on 8 cores.

The decks now give 0.2 ns as the maximum internal step. ngspice's step control still takes short steps at every edge, so the figures do not move beyond a few picoseconds, a fraction of a nanoamp and a few thousandths of a point. Each pair below is the same bench at the same corner, run with the old and the new deck in the same form of the design.

| Figure | Corner | Old deck | New deck | Form |
|---|---|---|---|---|
| delay20 delay_ns | tt | 3.7924 ns | 3.7921 ns | schematic |
| delay20 delay_ns | ss_cold | 6.0404 ns | 6.0339 ns | schematic |
| delay20 edge_ns, VDDH 3.0 V | ss_cold | 0.4406 ns | 0.4417 ns | schematic |
| delay200 delay_ns | tt | 1.9330 ns | 1.9375 ns | schematic |
| delay200 delay_ns | ss_cold | 3.0919 ns | 3.0987 ns | schematic |
| offset20 offset_ua, mismatch samples 1, 2 and 3 | tt, -20 C | 0.07508, 0.03824, -0.06759 uA | 0.07513, 0.03808, -0.06759 uA | extracted |
| duty20 duty_error_pts, 10, 50 and 90 % | ff_hot | 0.8714, 0.9375, 0.9361 | 0.8747, 0.9379, 0.9354 | schematic |
| duty200 duty_error_pts, 10, 50 and 90 % | ff_hot | 0.5181, 0.5172, 0.5035 | 0.5188, 0.5171, 0.5036 | schematic |

The runs: `signoff sim signoff/spordel.toml delay20 delay200 --corner tt,ss_cold --samples 0 --schematic`, `signoff sim signoff/spordel.toml offset20 --samples 3` (the first three of the row's fixed seeds) and `signoff sim signoff/spordel.toml duty20 duty200 --corner ff_hot --schematic`, each on the project and on a copy with the new decks. A delay run now takes about 7 s on the schematic, an offset run with the core extracted about 21 s against about 70 s, and a duty run 11 s to 19 s against 34 s to 78 s (all with other runs sharing the machine).

The function deck already held its step to 0.5 ns, the power-up decks then did too (they now take a 20 ns ceiling, note on the spread of the hold), and the core delay deck of the core's own configuration takes the same step as the delay decks.

Each figure of this note was run on the project as it stood when the figure was committed: 33109c9, and e601d92 for the later figures.
