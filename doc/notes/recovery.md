# Recovery from full scale

A load step can take the current error from full scale to a small value of the same sign. GATE must not move, because a false high on the low-side switch overlaps the high-side switch. The recovery bench (`bench/recovery.sp`) holds the input at -FS for 300 ns, steps it in 1 ns to -0.04 FS, then does the same from +FS to +0.04 FS. The function meter judges it with the function bench's band and grace, so any GATE pulse inside a step counts as a wrong stretch (row recovery, both ranges, five locked corners). The deck also prints the closest approach of A to mid-rail after each step (a_margin_mv, negative once A has crossed), and the row recovery_mismatch holds its mean less 3 sigma over 30 mismatch samples above zero at ff_hot on the 200 uA range, where A comes closest. Both rows are unmet and stand in the pending list.

## Failure

The core (drawn, wells as loads; the recovery bench of 71dcbea run on the core of 99da6f8 with `signoff sim records/skew.toml recovery`) gives wrong pulses on the 200 uA range at tt, ff_cold and ff_hot in both polarities (the sign-off run of 97bedb3 agrees), at fs_hot in both ranges and at sf_cold on the 200 uA range (skewed-corners record). The 20 uA range is clean at the five locked corners. At tt on the 200 uA range, after the -FS step:

| Node | At -FS | Lowest after the step | Settled |
|---|---|---|---|
| X | 0.822 V | 0.527 V | 0.632 V |
| IN | 0.585 V | (highest) 0.643 V | 0.594 V |
| X - GP | 0.35 V | 0.20 V | 0.31 V |

inv1 trips near 0.59 V, so the undershoot of X drove A low and GATE high for about 2 ns.

## Cause

At -FS the NMOS followers carry 20 uA per unit and the PMOS followers are far off (GP 0.11 V below IN). When the input falls back, X falls by 0.3 V within 2 ns. GN follows at once, because its replicas conduct harder as X falls. GP does not. Its replicas turn off as X falls, and only the 1 uA of XNB and the 50 fF of XCP, against about 50 fF of gates and wiring on GP on this range, pull it down. GP followed half of the fall of X. The PMOS followers stayed off, the charge on IN could leave only through the 8 uA of the input, and the inverter drove X through the inv1 trip. The +FS step is the mirror image, with GN lagging.

## Attempts

Each change was first tried with elements added in the bench to the extracted core, and the promising ones were drawn. None is kept. Every figure in the table is extracted (wells as loads) and comes from `signoff sim` of the recovery bench at tt, ff_cold, ff_hot and fs_hot (seven corners where the table says so) and of the function, duty20 and duty200 benches at ss_cold. The rows without a commit ran on the drawn core of 99da6f8 or on drawn cores that were never committed, with the added elements in a deck that was not kept, so they cannot be repeated from a commit. The drawn gate-clamp version is in the history from 71dcbea to 0fbaf6d.

| Change | Recovery | Other rows |
|---|---|---|
| Second input inverter in parallel | IN rises 38 mV instead of 58 mV, X still reaches 0.526 V; pulses remain | |
| Battery at 3 uA with 12 replicas (same Iq) | X reaches 0.550 V at tt; pulses remain at tt, ff_hot and fs_hot | |
| Range switches four times wider | 10 mV to 30 mV less undershoot; pulses remain | |
| XCM raised by 20 fF to 100 fF | no change | |
| Gate clamp alone (below) | no change | |
| XCN and XCP at 300 fF with the 3 uA battery, drawn | pulse at ff_hot, 200 uA range | |
| XCN and XCP at 600 fF, drawn | clean at the five locked corners and at sf_cold and fs_hot | function at ss_cold 4 wrong periods (20 uA range), duty200 at ss_cold 2.10 pts, duty20 4.71 pts |
| 600 fF and a current boost into a collapsed gate | strong boost: pulses at tt and ff; weak boost: clean | strong boost: duty200 0.65 pts; weak boost: duty200 1.98 pts, duty20 4.76 pts |
| 600 fF and the gate clamp, drawn (71dcbea to 0fbaf6d) | clean at seven corners; 11 of 30 mismatch samples pulse at ff_hot, 200 uA range | function at ss_cold 2 wrong periods (20 uA range), duty200 at ss_cold 2.04 pts, and the pair's function 6 wrong periods, in the sign-off run of fdd0dec |
| 1 pF and the gate clamp | every mismatch sample clean | function at ss_cold 2 wrong periods, duty200 1.99 pts |
| 300 fF and the gate clamp | pulses at ff_hot, ff_cold and fs_hot | |

The large bypass capacitors carry about nine tenths of a step of X onto GN and GP on the 200 uA range, so the off follower turns on before X reaches the trip. They cost the slow corners, where a battery half collapses whenever its source sits at a rail (full scale at ss_cold, the -1.8 FS part of the 10 % duty ramp). The collapsed half is then rebuilt by 1 uA through 600 fF, about 1.5 mV/ns against 10 mV/ns with 50 fF, and while it is short its follower conducts too little, which acts as an offset on the next slow crossing. A boost current into the collapsed gate rebuilds it, but in the recovery step at tt the collapsed NMOS half is what keeps the NMOS followers from overdriving IN, and rebuilding it during the step brought the pulse back.

The gate clamp acted on X instead. A sense copy of one replica carried a replica's current at rest, mirrored against a threshold from the bias line; when a battery half collapsed, a clamp device held X within one battery voltage of the gate that had stopped following it. With the clamp added in the bench, 600 fF passed every row at ss_cold (function 0 wrong periods, duty200 1.38 pts, duty20 2.74 pts). Drawn, with the wiring of its mirrors and the larger well on X, it let the second falling crossing of the function bench's sawtooth at ss_cold come at -0.110 FS against -0.068 FS before the change, past the bench's band and grace, and the binding function and duty_200u rows failed. A threshold twice as high did not move that crossing and brought back a pulse at ff_cold. The clamp was also shown to settle: a 2 fC kick on X with the clamp engaged at +-1.8 FS left X still to 0.03 mV 30 ns later at every corner.

## What is left

The failure needs the off follower to turn on within about a nanosecond of a fast fall of X, while a battery half that collapsed at a rail must be rebuilt within a few tens of nanoseconds. Capacitive coupling serves the first and hurts the second. A fix is likely to need a class-AB control that keeps the off follower at a minimum current instead of a fixed battery per gate, which changes the input stage, and less offset spread on the 200 uA range: even with every nominal corner clean, the 600 fF design left a third of the mismatch samples at ff_hot within 4 uA of their trip after an 8 uA step, where they still pulsed. The rows recovery and recovery_mismatch stay in the pending list, and `make skew` records the skewed corners with steps to 0.04 FS and 0.02 FS (skewed-corners record).
