# Input loop

The input inverter, the battery and the followers close a loop around IN. A current into IN moves IN a little, the inverter turns that into a swing at X about twenty times larger, the battery carries X onto GN and GP, and the followers return the current to IN. Three poles matter:

- X, the inverter's output resistance against the capacitance on X;
- IN, the follower gm plus the bench's 10 uS against the capacitance on IN and the bench's 50 fF;
- GN and GP, the replica gm against the follower gates. On the 200 uA range ten gates hang on each, which brings this pole down to about 300 MHz.

The IN pole rises with the follower current, so the damping changes over the input range and is worst where the IN pole passes the X pole, between 0.1 FS and FS.

## Loop bench

The loop bench sweeps the DC input over 0, +-0.1 FS, +-0.2 FS, +-FS and +-1.8 FS. At each point it runs an operating point and two AC analyses:

- a current injected at IN gives the closed-loop response to GN, and the peaking is its maximum over its value at 1 kHz;
- a current injected at X (IPROBE, no DC current) gives, together with the first run, the loop gain T = -(X/IN)(IN/X) without breaking the loop. Its low-frequency value, crossover and phase margin are printed on each point's line.

A point whose low-frequency loop gain is below one is open. A follower gate has then reached its rail and no longer follows X, and the response at GN is feedthrough (75 dB of apparent peaking at -1.8 FS before the loop gain was checked). Such a point is counted in open_points and left out of the peaking. An open point within +-FS is a headroom failure, and the bench then prints no peaking, so the row fails rather than pass on a subset of the range.

The transient fallback of ngspice is switched off (zero optran step). A point whose operating point does not converge prints nothing. At ss_cold on the 200 uA range the default 100 Newton iterations were not enough at zero input, and the fallback had produced a bogus point (IN at 0.39 V), so the deck sets itl1 = 500.

| Figure | Meaning |
|---|---|
| peaking_db | Worst closed-loop peaking from the input current to GN over the closed points, printed only if no point within +-FS is open |
| peaking_at_ua | Input current at that point |
| open_points | Points with a low-frequency loop gain below one |
| gn_margin_mv | VDD - GN at zero input |
| gp_margin_mv | GP at zero input |

We checked the AC figure against a transient. A copy of the loop netlist was driven with a small current step on top of the DC input (50 nA on the 20 uA range, 0.5 uA on the 200 uA range, 10 ps edge, `tran 2p 140n 90n`), and the overshoot of GN was compared with that of a second-order loop with the same peaking.

| Corner, range, DC input | AC peaking | Second-order overshoot | GN overshoot |
|---|---|---|---|
| tt, 20 uA, -2 uA, before compensation | 4.91 dB | 38 % | 37 % |
| tt, 20 uA, +4 uA, before compensation | 4.78 dB | 37 % | 37 % |
| tt, 20 uA, 0, before compensation | 1.53 dB | 18 % | 18 % |
| tt, 20 uA, -20 uA, compensated | 0.29 dB | 9 % | 9 % |
| tt, 200 uA, -40 uA, compensated | 0.81 dB | 13 % | 13 % |
| ff_cold, 200 uA, -200 uA, compensated | 0.90 dB | 14 % | 12 % |

## Peaking before compensation

Without compensation the loop peaked by 5 to 7 dB at tt and at the fast corners in both ranges (schematic, `signoff sim signoff/spordel.toml loop --corner tt,ss_cold,ss_hot,ff_cold,ff_hot` with cc_input as it was before the compensation below).

| Corner | 20 uA range | 200 uA range |
|---|---|---|
| tt | 6.24 dB at -4 uA | 6.03 dB at -20 uA |
| ff_cold | 7.28 dB at -20 uA | 6.01 dB at -40 uA |
| ff_hot | 6.51 dB at -20 uA | 5.38 dB at -40 uA |
| ss_hot | open within FS, 3.7 dB at +4 uA where closed | open within FS, 4.3 dB at +20 uA where closed |
| ss_cold | open within FS, 0.2 dB where closed | open within FS, 2.6 dB where closed |

The worst points had a loop gain of 15 to 22 and a phase margin of 31 to 42 degrees. Where the IN and X poles meet, a two-pole loop with a loop gain near 18 has a damping near 1/sqrt(1 + 18), about 0.23. On the 200 uA range the GN and GP pole adds to it.

Before changing the block we tried ideal capacitors in a copy of the loop deck, at tt first. A Miller capacitor from X to IN alone brought the 20 uA range down to 1.4 dB with 20 fF, but left the 200 uA range at 6.4 dB with 20 fF and 4.1 dB with 400 fF, because the GN and GP pole still sat near crossover. Capacitors from X to GN and X to GP take the replica out of the path at high frequency. With 50 fF each and 20 fF from X to IN every corner stayed under 1 dB where the loop was closed, and with 10 fF from X to IN under 1.1 dB.

## Compensation

cc_input now holds three MIM capacitors:

| Device | Between | Value | Purpose |
|---|---|---|---|
| XCN | X, GN | 50 fF | Carries X onto the NMOS follower gates above the replica pole |
| XCP | X, GP | 50 fF | Same for the PMOS follower gates |
| XCM | X, IN | 20 fF | Miller capacitor across the input inverter, splits the X and IN poles |

The bottom plates are on GN, GP and IN, which are driven harder than X. None of them is switched by RANGE. The bypass capacitors fix both ranges together, and a switched Miller part would need a switch at mid-rail, which is the problem DR4 of the design review avoided for the range units.

Loop bench after the change (schematic, `signoff sim signoff/spordel.toml loop --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`):

| Corner | Range | peaking_db | At | open_points | gn_margin_mv | gp_margin_mv |
|---|---|---|---|---|---|---|
| tt | 20 uA | 0.29 | -20 uA | 2 | 188 | 230 |
| tt | 200 uA | 0.81 | -40 uA | 2 | 187 | 231 |
| ss_cold | 20 uA | none | | 7 | 39 | 78 |
| ss_cold | 200 uA | none | | 7 | 39 | 78 |
| ss_hot | 20 uA | none | | 4 | 133 | 181 |
| ss_hot | 200 uA | none | | 4 | 133 | 180 |
| ff_cold | 20 uA | 0.44 | -20 uA | 0 | 259 | 315 |
| ff_cold | 200 uA | 0.90 | -200 uA | 0 | 258 | 316 |
| ff_hot | 20 uA | 0.42 | -36 uA | 0 | 342 | 445 |
| ff_hot | 200 uA | 0.65 | +360 uA | 0 | 344 | 444 |

Where the loop is closed the peaking is under 1 dB, a damping of about 0.5 or more. At ss_hot the closed points (up to +-0.2 FS) peak by at most 0.4 dB.

The capacitors cost delay. At tt the 20 uA delay went from 2.44 ns to 3.59 ns and the 200 uA delay from 1.56 ns to 1.93 ns (schematic, `signoff sim signoff/spordel.toml delay20 delay200 function --corner tt`, and the same decks run with the earlier cc_input for the first figures). At the slow corners the delays are now 5.00 ns (ss_hot) and 5.89 ns (ss_cold) on the 20 uA range and 2.94 ns and 3.21 ns on the 200 uA range (`signoff sim signoff/spordel.toml delay20 delay200 --corner ss_hot,ss_cold`), inside the 15 ns and 6 ns rows and the 8 ns stretch row. The function bench at tt prints errors = 0 in both ranges. The 10 fF Miller variant would give back part of the delay with about 1.1 dB of peaking.

## Headroom at the slow corners

At ss_cold and ss_hot the loop opens within full scale, so the bench prints no peaking there and the row fails. The compensation does not change this, because it is a DC matter.

- ss_cold: in the first cut (Iq 0.5 uA) GN rested 39 mV under VDD and GP 78 mV over VSS at zero input; at Iq 0.25 uA with the balanced battery the margins are 65 mV and 73 mV (table below). The battery sources need about 80 mV to stay saturated. The loop is closed only at 0 and +0.1 FS, and GN reaches VDD already at -0.1 FS, where IN falls 15 mV.
- ss_hot: closed to +-0.2 FS, open at +-FS, with GN at VDD at -FS and GP at VSS at +FS. IN then sits 68 mV under its rest at -FS.

This is the failing case of DR3 of the design review, still open. The comparator still decides the sign, so the delay rows pass at these corners, but over most of the range IN is held by a follower with its gate at the rail rather than by the loop. A fix needs more headroom for the followers (their size, the replica current or Iq), not compensation.

In the run of the loop attempts (`python3 tools/loop_attempts.py`, schematic, next section) the project's own copy gave:

| ss_cold, each range | ss_hot, each range | Margins at ss_cold, 20 uA range (VDD - GN / GP) | delay20 and delay200 at tt | IN capacitance, 20 uA range |
|---|---|---|---|---|
| closed 0 to +0.1 FS, 5 points open within FS | closed -0.2 to +0.2 FS, 2 points open within FS | 65 / 73 mV | 3.80 ns, 1.93 ns | 69.5 fF |

The loop bench's point lines of that run show no peaking at the closed points at ss_cold and at most 0.49 dB at ss_hot (200 uA range, -0.2 FS). This is the headroom limit of the topology. With both follower gates inside the core rails, full scale at 20 uA per unit needs about 1.46 V of supply against 1.08 V at ss_cold.

## Attempts at the slow corners

Three attempts tried these ways to more headroom, and each is kept as a record of its own:

- the record of the Iq attempt, which swept Iq from 0.25 uA to 2 uA per unit (`make iq-sweep`);
- the record of the wide-units attempt, with the followers and replicas two and five times as wide (`make loop-attempts`);
- the record of the body-on-IN attempt, with the NMOS followers and replicas in isolated p-wells tied to IN and X (`make loop-attempts`).

None closes the loop over full scale at ss_cold, so loop_peaking stays in the pending list. The run of the loop attempts, the commit of its copies and the copies beyond the recorded attempts are described in the last two records.

## Beyond full scale

At tt the points at +-1.8 FS are open in both ranges. At -1.8 FS GN reaches VDD, the NMOS followers carry the whole current with their gates at the rail, and IN falls 49 mV. At +1.8 FS GP reaches VSS the same way and IN rises 41 mV. This is the current limit of the follower set, reached between FS and 1.8 FS. X stays at its rail on the correct side, so the decision is not affected, and the duty benches cover the recovery. The bench counts these points and leaves them out of the peaking. At ff_cold and ff_hot the loop stays closed up to +-1.8 FS.

## Recovery from full scale, open

The function bench steps the input from -FS to -0.04 FS with a 1 ns edge. On the 200 uA range the followers still carry 200 uA as the input current falls, IN overshoots its trip point (by 18 mV at ff_hot), and X crosses the trip for a few nanoseconds. The figures below come from a copy of the loop netlist driven from +-FS to +-0.04 FS, and from the function deck.

- tt, 200 uA, noiseless: A dips from 1.2 V to 0.76 V after the step down and rises to 0.47 V after the step up (0.67 V and 0.81 V without the compensation). GATE stays put, and the function deck with 160 nA of noise prints errors = 0.
- ff_hot, 200 uA: GATE pulses once after the step down, 1.5 ns after the edge, with the compensation at 30 nA and 160 nA of noise and without it at 30 nA (`signoff sim signoff/spordel.toml function --corner ff_hot`, and the same deck with the earlier cc_input or another noise_rms). The function row therefore fails there.
- 20 uA range at tt: A stays at its rail with the compensation. Without it A dipped to 0.55 V.

More capacitance did not remove the pulse at ff_hot in a copy of the deck, with ideal capacitors raising X to IN to 70 fF or X to GN and GP to 100 fF. The overshoot comes from the follower current that is still flowing when the input falls, and it needs a change to the stage rather than to its compensation.

At ff_hot on the 200 uA range the compensated chain also stopped the function run at 8.84 us with "timestep too small" at node ibias, while the hysteresis was switching during the slow crossing. With a maximum internal step of 0.1 ns or 0.5 ns the same deck runs to the end and shows only the recovery pulse above, so the stop is numerical. The function deck now holds the step to 0.5 ns.

Each figure of this note was run on the project as it stood when the figure was committed (a3e8ced), except those at Iq 0.25 uA in the section on headroom. Those come from the project's own copy in the run of the loop attempts and were committed in adf1604 and ab3eb4e. The commit that copy was made from was not recorded (record of the wide-units attempt).
