# Recovery from full scale

A load step can take the current error from full scale to a small value of the same sign. GATE must not move, because a false high on the low-side switch overlaps the high-side switch. The recovery bench (`bench/recovery.sp`) holds the input at -FS for 300 ns, steps it in 1 ns to -0.04 FS, then does the same from +FS to +0.04 FS. The function meter judges it with the function bench's band and grace, so any GATE pulse inside a step counts as a wrong stretch (row recovery, both ranges, five locked corners). The deck also prints the closest approach of A to mid-rail after each step (a_margin_mv, negative once A has crossed), and the row recovery_mismatch holds its mean less 3 sigma over 30 mismatch samples above zero at ff_hot on the 200 uA range, where A comes closest.

## Failure

The core as it stood (the drawn core of 99da6f8, wells as loads, recovery bench of 71dcbea run on it with `signoff sim records/skew.toml recovery`) gave wrong pulses on the 200 uA range at tt and ff_hot in both polarities, and at fs_hot in both ranges. The 20 uA range was clean at the five locked corners. At tt on the 200 uA range, after the -FS step:

| Node | At -FS | Lowest after the step | Settled |
|---|---|---|---|
| X | 0.822 V | 0.527 V | 0.632 V |
| IN | 0.585 V | (highest) 0.643 V | 0.594 V |
| X - GP | 0.35 V | 0.20 V | 0.31 V |

inv1 trips near 0.59 V, so the undershoot of X drove A low and GATE high for about 2 ns.

## Cause

At -FS the NMOS followers carry 20 uA per unit and the PMOS followers are far off (GP 0.11 V below IN). When the input falls back, X falls by 0.3 V within 2 ns. GN follows at once, because its replicas conduct harder as X falls. GP does not. Its replicas turn off as X falls, and only the 1 uA of XNB and the 50 fF of XCP, against about 50 fF of gates and wiring on GP on this range, pull it down. GP followed half of the fall of X. The PMOS followers stayed off, the charge on IN could leave only through the 8 uA of the input, and the inverter drove X through the inv1 trip. The +FS step is the mirror image, with GN lagging.

## Attempts

Each was first tried with elements added in the bench to the extracted core, then the promising ones drawn.

| Change | Recovery | Other rows |
|---|---|---|
| Second input inverter in parallel | IN rises 38 mV instead of 58 mV, X still reaches 0.526 V; pulses remain | |
| Battery at 3 uA with 12 replicas (same Iq) | X reaches 0.550 V at tt; pulses remain at tt, ff_hot and fs_hot | |
| Range switches four times wider | 10 mV to 30 mV less undershoot; pulses remain | |
| XCM raised by 20 fF to 100 fF | no change | |
| XCN and XCP at 300 fF with the 3 uA battery, drawn | pulse at ff_hot, 200 uA range | |
| XCN and XCP at 600 fF, drawn | clean at the five locked corners and at sf_cold and fs_hot | function at ss_cold 4 wrong periods (20 uA range), duty200 at ss_cold 2.10 pts, duty20 4.71 pts |
| 600 fF and a current boost into a collapsed gate | strong boost: pulses at tt and ff; weak boost: clean | strong boost: duty200 0.65 pts; weak boost: duty200 1.98 pts, duty20 4.76 pts |
| 600 fF and the gate clamp below, drawn | clean at seven corners | every row met (see below) |

The 600 fF capacitors carry about nine tenths of a step of X onto GN and GP on the 200 uA range, so the off follower turns on before X reaches the trip. They cost the slow corners, where a battery half collapses whenever its source sits at a rail (full scale at ss_cold, the -1.8 FS part of the 10 % duty ramp). The collapsed half is then rebuilt by 1 uA through 600 fF, about 1.5 mV/ns against 10 mV/ns with 50 fF, and while it is short its follower conducts too little, which acts as an offset. The falling sawtooth crossing at ss_cold came 27 ns late. A boost current into the collapsed gate rebuilds it, but in the recovery step at tt the collapsed NMOS half is what keeps the NMOS followers from overdriving IN, and rebuilding it during the step brought the pulse back.

## Gate clamp

The clamp acts on X instead. A sense copy of one replica (XRNS, XRPS) carries a replica's current at rest. Its current is mirrored into BN (BP) against a threshold from the bias line. When a battery half collapses, the sense current falls, BN falls (BP rises), and XPCL (XNCL) holds X where the collapsed half still leaves its follower at the edge of conduction. The battery therefore never collapses far, and nothing pushes the gates during a step. The clamp is off at rest at every corner (BN within 60 mV of VDD, BP within 20 mV of VSS, `bench/clamp.sp` at the five corners) and off while EN is low. The sense branches draw about 1 uA from VDD at rest.

The clamp is a feedback loop through the sense replica, the mirror and X. The row clamp_settle kicks X with 2 fC while the clamp is engaged at -1.8 FS and +1.8 FS, in both ranges, and requires X to be still within 1 mV 30 ns later. The kick moves X by 1.6 mV to 4.3 mV, and 30 ns later X moves by 0.03 mV at most (`signoff sim signoff/spordel.toml clamp` at b34e02e, five corners).

## Figures

Drawn and extracted core at 71dcbea, wells as loads, `signoff sim records/skew.toml recovery --corner tt,ss_cold,ss_hot,ff_cold,ff_hot,sf_cold,fs_hot --at range200=0,1`:

| Corner | A margin, 20 uA range | A margin, 200 uA range | Wrong pulses |
|---|---|---|---|
| tt | 600 mV | 596 mV | 0 |
| ss_cold | 540 mV | 540 mV | 0 |
| ss_hot | 540 mV | 540 mV | 0 |
| ff_cold | 632 mV | 526 mV | 0 |
| ff_hot | 612 mV | 269 mV | 0 |
| sf_cold | 540 mV | 540 mV | 0 |
| fs_hot | 386 mV | 467 mV | 0 |

A margin equal to VDD/2 means A did not move.

## Mismatch

The nominal part clears every corner, but the row recovery_mismatch does not. At ff_hot on the 200 uA range, 11 of 30 fixed-seed samples still pulse after one of the two steps (`signoff sim signoff/spordel.toml offset20 recovery --samples 30` at 4cca0dd): the closest approach of A ranges from -608 mV to 430 mV, and its mean less 3 sigma is -1098 mV. The 200 uA range's offset spread (3 sigma about 3.7 uA) leaves those parts within about 4 uA of their trip after an 8 uA step, the same margin as the nominal part at 0.02 FS, which pulses there too. The row stays in the pending list with three attempts, each run with the same 30 samples (capacitance added in the bench to the drawn core of 4cca0dd):

| Attempt | Recovery, 30 samples at ff_hot | ss_cold |
|---|---|---|
| 600 fF with the gate clamp (drawn) | 11 samples pulse | function, duty and delay met |
| 1 pF with the gate clamp | no sample pulses, closest approach 145 mV | function 2 wrong periods on the 20 uA range, duty20 4.34 pts, duty200 1.99 pts |
| 1 pF, the gate clamp and a 3 uA battery with 12 replicas | not run | function 2 wrong periods, delay200 5.54 ns |

With 1 pF the residual collapse that the clamp allows is rebuilt too slowly again at ss_cold, and a three times larger battery did not change that. Closing the row needs either less offset spread on the 200 uA range (the trip mismatch of the input inverter and inv1 costs ten times the current there) or a clamp that holds the battery closer to its rest without acting during a step.

## Step size

A step to 0.02 FS instead of 0.04 FS leaves X half as far from the trip. There the 200 uA range still pulses at ff_hot (both steps) and at fs_hot (the -FS step), while tt is clean (`--at final=0.02`, same commit). The locked rows do not ask for it, and it stands in the pending list. `make skew` runs both step sizes at the skewed corners (skewed-corners record).

The cost on the other rows is given in the datasheet, from the sign-off run named there. The 20 uA delay at ss_cold and the 200 uA delay at ss_cold rise by about 0.6 ns and 0.9 ns with the larger X load, and the loop at tt now opens at -FS on both ranges, where the clamp takes X over once GN is within about 30 mV of VDD (the loop row was already pending for the slow corners).
