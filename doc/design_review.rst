Design review
=============

The plan was reviewed before any circuit was drawn, with only the specification and the plan in hand. Each fault below comes with the case that breaks it. The first eleven were fixed in the plan before design work began. Four more came from a second reading of the plan. The first three of them were checked by simulating the circuit as built, and the fourth by the benches of the second channel. Four came from the review of a proposed change to the input stage, which was rejected, six from a reading of the drawn core and its signed figures, six from the readings of the drawn level shifter, the plan for the macro and a run outside the benches, and the last nine from the reviews of the changes tried for the recovery from full scale, none of which was kept.

The last column names what covers each fault: a bench of a sign-off configuration (which runs whether its row is met or not, with unmet rows in the pending list), a make target outside CI, a pytest case, or nothing yet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - tt, +-1 uA. inv1 fed from the follower gates, which rest near the rails, so no inverter trip point is ever crossed and GATE never toggles.
     - high
     - inv1 takes X, which rests at IN, and is a ratioed copy of the input inverter so that its trip tracks X.
     - delay20 and function at every corner
   * - DR2
     - EN low with positive input. EN reached only one level-shifter input, leaving GATE high or set by a ratio with static VDDH current.
     - high
     - One EN-gated node A (inv2 in NAND form) sets everything after it, and ls_hv makes the complement of A itself.
     - function, EN steps at +FS and +1.8 FS, every corner
   * - DR3
     - ss_cold, 1.08 V. Two follower gate-source voltages and two saturation voltages do not fit, and the battery collapses to class B.
     - high
     - Followers in deep weak inversion, PMOS bodies on IN, headroom margins printed. The design still falls short: at ss_cold and ss_hot the loop opens inside full scale, which stands in the pending list. Three attempts each have a record of their own (the records of the Iq, wide-units and body-on-IN attempts), and none closes ss_cold.
     - loop (gn_margin_mv, gp_margin_mv) and delay20 at ss_cold; function, duty20 and duty200 at ss_cold and ss_hot for the recovery from the clamp; ``make loop-attempts``
   * - DR4
     - ss_cold, 200 uA range. Source-side range switches at mid-rail do not conduct at 1.08 V, and switches wide enough load IN with about 900 fF.
     - high
     - The range units' gates are switched between GN/GP and their off rails, and their sources stay on IN.
     - delay200 at ss_cold, loop in both ranges
   * - DR5
     - Follower gm grows with input current, so the IN pole crosses the inverter pole inside the input range and peaking reaches 5 to 8 dB away from zero input.
     - medium
     - The loop bench sweeps DC input from -1.8 FS to +1.8 FS and the bench's 50 fF and 10 uS count in the second pole. The first cut peaked by 5 to 7 dB in the loop bench (schematic). Capacitors from X to GN, X to GP and X to IN bring it under 1 dB wherever the loop is closed, in both ranges, without a RANGE-switched part (schematic, figures in the input loop note).
     - loop_peaking at every corner, both ranges
   * - DR6
     - VDDH up while VDD is 0, or a VDD brown-out with GATE high. The latch settles by mismatch and GATE can sit at VDDH.
     - high
     - A VDD-good detector in the VDDH domain holds ls_hv in the GATE-low state, and the latch is loaded towards GATE low. The detector's output defaults to the hold state while VDD is 0.
     - powerup, every corner
   * - DR7
     - Slow crossing at 1 nA/ns or slower. About 3 nA rms of input noise gives several GATE pulses per crossing, and no noiseless bench shows it.
     - high
     - Hysteresis current of about ten times the rms input noise, scaled by RANGE. The function bench adds a seeded noise current to its slow crossing. The noise bench gives up to 22 nA rms on the 20 uA range (schematic, figures in the hysteresis note), not 3 nA, so the current is 200 nA each way (1.4 uA on the 200 uA range), and it is steered by A restored to full swing.
     - function at every corner, offset20
   * - DR8
     - offset_20u with a design exactly on budget fails for about one seed set in six.
     - medium
     - Systematic part 0.20 uA and sigma 0.18 uA, 0.74 uA in all.
     - offset_20u at -20 C and 110 C
   * - DR9
     - delay_200u at ss_hot. The inverters take about 1.1 ns there, so the budget column summed to 6.1 ns.
     - high
     - Column re-split from slow-corner figures with 0.5 ns margin.
     - delay200 at ss_hot and ss_cold
   * - DR10
     - delay_200u at ss_hot with Iq of 0.1 uA per unit. Held to 3 dB of peaking the 200 uA loop needs about 4 ns, and both ranges share the input inverter.
     - high
     - Iq of at least 0.5 uA per unit, chosen at ss_hot.
     - delay200 and loop_peaking in both ranges
   * - DR11
     - ss_cold with +-1 uA in. X moves about 25 mV and a level-shifter input fed from inv1 never turns on its sg13_hv pull-down.
     - medium
     - inv1 and inv2 turn 25 mV at X into full swing, and ls_hv takes only full-swing complementary inputs.
     - delay20 and delay200 at ss_cold with the 3.6 V driver supply

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR1
     - EN low, 200 uA range, +FS in. The followers stop and nothing holds IN, which rides up to about VDD plus a PMOS threshold on sg13_lv gates. At zero input the input inverter and inv1 sit at their trip points while disabled.
     - high
     - An NMOS in cc_input holds IN at VSS while EN is low, sized for 360 uA. The range units are parked while EN is low as well.
     - disabled_in and disabled_current, from the function bench at every corner, both ranges
   * - SR2
     - EN rises with a small negative input (-1 uA on the 20 uA range). The loop starts with X high and the overshoot at X could cross inv1's trip and pulse GATE high.
     - medium
     - EN now rises at -FS/20 and -FS in the function bench, and any GATE pulse there counts as an error. No pulse appeared at any of the five corners in either range in the sign-off run (schematic), so no delayed enable was added.
     - function_typical and function, both ranges
   * - SR3
     - 200 uA range. A slow crossing spanning only +-0.75 uA never reaches a trip point offset by up to 2 uA, so a chain that never trips passes the chatter test.
     - medium
     - The slow crossing spans +-0.04 FS, beyond the allowed offsets in both ranges, and the function meter requires exactly one GATE edge in each direction. A missing edge is an error.
     - function rows, meter tests on a missing edge
   * - SR4
     - The second channel repeats cc_core but was said to share cc_bias, which lives inside cc_core and is switched by one channel's EN.
     - medium
     - Every channel repeats the complete cc_core, cc_bias included, with its own IBIAS, EN and RANGE.
     - disabled_channel and dual_function in ``signoff/spordel_dual.toml`` (each channel disabled while the other runs, every corner, both ranges)

Review of the headroom change
-----------------------------

The first cut left the follower loop open within full scale at ss_cold and ss_hot (DR3). The change put the NMOS battery source on VDDH so that GN could rise above VDD, made the NMOS followers sg13_hv devices or sg13_lv devices in an isolated p-well, and raised the input inverter's trip to about 0.7 VDD. The review had only the specification, the plan and the first-cut netlists, and worked by hand calculation and one single-device sweep. Every finding held, and the change was not built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - Id
     - Failing case
     - Severity
     - Outcome
     - Covered by
   * - DR12
     - ss_cold, 1.08 V. With the trip at 0.76 V the input inverter's PMOS (6 um by 0.2 um) has 0.32 V of VSG and carries about 18 nA, 1/570 of its current at VDD/2. Either the PMOS on IN grows by hundreds of microns or inv1 and inv2 slow to hundreds of ns.
     - high
     - Change rejected. The trip stays near VDD/2.
     - loop bench, which prints the rest of IN at every point and every corner; own row in_rest
   * - DR13
     - tt, offset20. IN resting at 0.84 V draws 2.4 uA from the bench's VDD/2 reference through 100 kOhm before any follower conducts, so the trip moves to +2.4 uA and duty20 loses 5 to 7 points at the fast corners.
     - high
     - Change rejected. IN rests within 50 mV of VDD/2, as the offset budget needs.
     - own row in_rest (loop bench, every corner, both ranges), offset_20u, duty_20u
   * - DR14
     - Drawn core, 20 uA range. An isolated p-well under the ten NMOS units adds about 75 fF on IN at ss_cold, and the kit's extraction carries no well capacitance, so no extracted bench would show it.
     - medium
     - Any isolated-well variant carries the well as an estimated load on IN.
     - the record of the body-on-IN attempt, run by ``make loop-attempts`` on a copy
   * - DR15
     - VDD up with VDDH low, -FS on the 200 uA range. With GN fed from VDDH no NMOS follower conducts, IN is pulled 0.4 V to 0.5 V below VSS through junctions, and thin-oxide gates on IN see 1.7 V to 1.8 V.
     - medium
     - Change rejected. The core takes nothing from VDDH.
     - powerup, whose VDD-first sequence holds VDDH at 0, every corner

With both follower gates inside the core rails, full scale at 20 uA per unit needs about 1.46 V of supply against 1.08 V. The loop is therefore closed near zero input only at the slow corners, and the loop_peaking row stays pending there with its attempts named. The duty and function rows at both slow corners judge the recovery from the clamp.

Review of the drawn core
------------------------

A third reading covered the drawn core, the benches and the signed figures, by reading the code and the kit's extraction rules. It found no fault in the core's circuit, but several figures that rested on loads or checks that were not there. The severities are as the review gave them, and the figures in the failing cases are the review's hand estimates unless a run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR16
     - delay20 at ss_cold. The PMOS followers' n-well sits on IN and the replicas' on X, and the kit's Magic extraction has no well capacitance, so roughly 20 fF to 30 fF on IN (hand estimate, against 69.5 fF of devices on IN measured on the schematic) and half that on X were in no bench.
     - medium
     - ``layout/cc_core.py --wells`` writes each drawn well on a signal net as a capacitor from its area and perimeter with the kit's n-well junction figures (31 fF on IN at 0.6 V). The benches hang them on IN and X, and on the three nodes of the level shifter's reference ladder, each in a well of its own (note on the well loads). The 20 uA delay at ss_cold moved past the 8 ns stretch row, which is printed as missed.
     - every row of ``signoff run signoff/spordel.toml`` and ``signoff/spordel_dual.toml``, whose fixture carries the wells
   * - DR17
     - ls_hv drawn as it stood. XMgoodp was 0.15 um wide, and the kit's pmosHV PCell clamps widths under 0.30 um, so the drawn device would have been twice the schematic's.
     - medium
     - XMgoodp is 0.3 um by 0.9 um, the same W/L. The power-up rows were rerun on the schematic before drawing.
     - lvs of ``signoff run signoff/ls_hv.toml``, and the power-up rows of ``signoff/spordel.toml``
   * - DR18
     - Power-up with -FS in. The bench held +FS and counted GATE high only while VDD was below 0.7 V, while the hold releases between 0.75 V and 0.99 V, so a wake-up with GATE high in that window went uncounted. The hold had no mismatch run, and the bench's operating point converged only by ngspice's transient fallback.
     - medium
     - A -FS deck in which any GATE high is an error, 10 fixed-seed mismatch samples of the hold at tt and ss_hot with VDDH at 3.0 V for both polarities, and both supplies starting from 0 with ``uic``, so that no operating point is solved.
     - powerup_negative, powerup_negative_supply_ends, powerup_hold_mismatch and powerup_negative_hold_mismatch in ``signoff/spordel.toml``, and ls_hold_events in ``signoff/ls_hv.toml``
   * - DR19
     - Checks that cannot fail. The model's delay sweep took every undecided step for a step inside the hysteresis band, the pair's quiet-channel row counted crossings of A2 only, so an A2 stuck at a rail passed, and a fitted gate share above 1 was clamped to 1 without a word. The Iq sweep stopped at its own guard, which still expected the 0.5 uA battery, and ``make model-records`` did not pass the run name or the transistor duty values that its committed tables and plot carry.
     - medium
     - The sweep labels only steps that lie inside the model's band and stops on any other undecided step. The quiet row also counts A2 leaving its rail. The gate share is printed and fails beyond 1.05. The Iq sweep's guard reads today's battery, and ``make model-records`` names its run with the commit and takes the duty values from its own transistor run.
     - core_dual_quiet_edges in ``signoff/cc_core_dual.toml``; the model bench in ``signoff/spordel.toml`` for the gate share; ``make model-records`` and ``make iq-sweep`` outside CI for the rest
   * - DR20
     - Documents. Figures were labelled extracted while ls_hv and drv_hv were schematics, some claims said more than was run (every bench at five corners, the kit's full deck, every row met at the crossings), and some notes leaned on the plan, on machine paths or on unnamed runs.
     - medium
     - Every figure names its run and commit, claims are narrowed to what ran, and budgets are stated in the notes themselves. ls_hv and drv_hv are now drawn, so the chain's figures are all extracted.
     - no run; the README, the datasheet and the notes
   * - DR21
     - Shared ideal ground and VDD/2 reference. The driver's gate-current peaks of several mA return through the same VSS as the core, and the bench's source is referred to VDD/2 on the same ideal VDD that sets the trip, so ground bounce, supply ripple and reference error (10 nA per mV through the 100 kOhm source, against 0.2 uA of hysteresis) are in no bench. The sg13_hv gates see up to 3.6 V at the top of the driver supply, against the kit's 3.3 V.
     - medium
     - Not built. Benches for a ground path, supply ripple, a fixed reference and device stress are still to come, and the driver gets a ground pin of its own if they show the need.
     - covered by no bench yet; listed in ``signoff/pending``

Review of the hold, the records and the recovery
------------------------------------------------

A fourth reading covered the drawn level shifter and driver, a fifth the plan for the macro and for the regulator's conditions, and a run outside the project's benches found the sixth case. The rows below are those that this work covers. DR22, DR25, DR26 and DR30 belong to the macro and the regulator's conditions, which are not built yet, and stand in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR23
     - A drawing fault in ls_hv. Its own hold row ran ss_cold only at VDDH 3.6 V, with no limit on the hold voltage that its bench prints, while the drawn vdd_low load that moved the hold below 0.7 V showed only at ss_cold with VDDH 3.0 V, in the chain's rows.
     - medium
     - The block's hold-event row runs at VDDH 3.0 V and 3.6 V, and ls_hold_vdd holds the block's hold voltage to at least 0.7 V.
     - ls_hold_events and ls_hold_vdd in ``signoff run signoff/ls_hv.toml``
   * - DR24
     - Brown-out at ss_cold, VDD 1.08 V, VDDH 3.0 V. The hold was 0.735 V nominal with 22.4 mV of sigma over 30 samples, so mean less 3 sigma was 0.668 V, and the release at VDDH 3.6 V had never been sampled.
     - high
     - The VDD-good detector was resized and redrawn: a compare device of two 0.45 um by 2.5 um fingers against a sense device of two 0.9 um by 2.8 um fingers, a one-to-two mirror of 3 um long units, longer ladder diodes (note on the spread of the hold). The hold sigma fell to 8.7 mV and the release is now highest at ff_cold. ls_hv grew from 61.7 um to 89.0 um wide, with its edges at the same heights.
     - powerup_hold_spread and powerup_release_spread, and the event rows powerup_hold_mismatch and powerup_negative_hold_mismatch now at ss_cold as well, in ``signoff/spordel.toml``
   * - DR27
     - Hold mismatch judged as events: a part that holds below 0.7 V 1 % to 2 % of the time shows a failing sample among 30 fixed seeds only about one time in three.
     - high
     - Rows on the spread itself, mean less or plus 3 sigma over 30 samples: the hold at least 0.7 V at ss_cold with VDDH 3.0 V, the release at most 1.08 V at ff_cold with VDDH 3.6 V, both on a short deck that plays only the ramp and the brown-out.
     - powerup_hold_spread and powerup_release_spread in ``signoff/spordel.toml``
   * - DR28
     - CI after the new rows: mismatch samples multiply at every corner of a row, and three corners of 30 samples on the full power-up decks would add about 4200 CPU-s.
     - high
     - The spread rows on the short deck, the power-up decks' 0.5 ns step ceiling replaced by a 20 ns ceiling with trtol=1 (events and hold figures unchanged within a millivolt), and each row's CPU time in the note on the spread of the hold: all power-up rows now take 759 CPU-s against 2694 CPU-s for the two full decks before.
     - the CI time in the README
   * - DR29
     - loop_peaking as out of reach. The sign-off reads each out_of_reach entry as the path of one attempt's record and needs three different files, while the attempts sat inside the notes on the input loop and on the follower quiescent current. The loop bench prints no figure at the slow corners, and a row stands as out of reach only where it has figures, so the peaking of the closed span alone must never stand in as the row's figure.
     - medium
     - Each attempt has a record of its own (the records of the Iq, wide-units and body-on-IN attempts) with its change, its runs and their commits, its figures and its outcome, and the lock names the three. The commit that the attempt copies were made from was never recorded; the records say so and bound it. The row stays in the pending list with no figure at the slow corners.
     - out_of_reach of loop_peaking in ``signoff run signoff/spordel.toml``; ``make iq-sweep`` and ``make loop-attempts`` outside CI
   * - DR31
     - 200 uA range at tt, ff_cold and ff_hot, and both ranges at fs_hot: after 300 ns at -FS, a 1 ns step to -0.04 FS. The PMOS followers' gate follows only half of the fall of X (its replicas turn off, and 1 uA and 50 fF pull it down against about 50 fF of gates), IN stays high, X undershoots through the inv1 trip and GATE goes high for 2 ns to 7 ns. The step from +FS is the mirror image. The function bench's own step came 100 ns after EN rose and showed none of it.
     - high
     - Not fixed. Larger bypass capacitors from X to GN and GP clear the nominal part at seven corners, but slow the rebuild of a battery half that collapsed at a rail, and with a gate clamp to cover that the drawn core still failed function and duty_200u at ss_cold; no version was kept (note on the recovery from full scale). The rows stand in the pending list.
     - recovery and recovery_mismatch in ``signoff/spordel.toml`` (both pending); ``make skew`` at sf_cold and fs_hot, with 0.02 FS steps as well

Review of the recovery change
-----------------------------

Three versions of a change to cc_input were each read by a reviewer who had only the specification, the plan and the change, and worked by hand calculation: 300 fF bypass capacitors with a three times larger battery, 600 fF alone, and 600 fF with a gate clamp. None was kept, for the reasons in DR31. The severities are the reviewers', and the figures in the failing cases are their hand estimates unless a run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - Id
     - Failing case
     - Severity
     - Outcome
     - Covered by
   * - RC1
     - Only one final value is stepped to. At 0.02 FS the 200 uA range at ff_hot settles about 31 mV from the inv1 trip instead of 54 mV, and the undershoot is no smaller.
     - high
     - Held: with 600 fF and the clamp the 200 uA range still pulsed at 0.02 FS at ff_hot and fs_hot while every 0.04 FS case was clean.
     - ``make skew`` (0.02 FS and 0.04 FS at sf_cold and fs_hot); the pending row recovery_mismatch
   * - RC2
     - The recovery row runs on nominal devices only, while A already came within 0.08 VDD of mid-rail at ff_hot.
     - high
     - Held: 11 of 30 samples pulsed at ff_hot on the 200 uA range with 600 fF and the clamp. A row now judges the closest approach of A by mean less 3 sigma.
     - recovery_mismatch in ``signoff/spordel.toml`` (pending)
   * - RC3
     - 600 fF alone: a battery half that collapses while its source sits at a rail is rebuilt at 1 uA through 600 fF, 1.5 mV/ns instead of 10 mV/ns, and acts as an offset meanwhile.
     - high
     - Held: function at ss_cold 4 wrong periods and duty200 2.10 pts in the run. It is the reason that no version was kept.
     - function, duty20 and duty200 at ss_cold
   * - RC4
     - EN rising with XCN charged to about -VDD while EN was low: GN is rebuilt at 1 uA through 600 fF and pushed below VSS at ff_cold, putting about 1.9 V across XPB.
     - medium
     - Not reached, since the change was not kept; the function bench raises EN at -FS/20 and -FS in both ranges at every corner.
     - function
   * - RC5
     - The gate clamp is a feedback loop, and its stability was not shown.
     - high
     - A 2 fC kick on X with the clamp engaged at +-1.8 FS left X still to 0.03 mV 30 ns later at every corner in both ranges (clamp bench at b34e02e); the clamp was not kept.
     - none now
   * - RC6
     - The clamp's sense copies have little drain headroom at ss_cold, so the clamp could conduct at rest and shift the offset.
     - high
     - Not held: at zero input the sense drains sat 123 mV and 192 mV from X at ss_cold, the clamp stayed off at rest at every corner, and the offset spread was the same with the clamp forced off.
     - none now
   * - RC7
     - Main loop damping: 2.46 dB of peaking at tt, 20 uA range, -20 uA, with GN 10 mV from VDD, so the point is really open.
     - medium
     - With the change not kept the loop is as before (loop_peaking pending).
     - loop in ``signoff/spordel.toml``
   * - RC8
     - The in_rest limit was quoted as 50 mV while the plan states 8 mV for IN's rest.
     - low
     - The row's limit is the 50 mV budget of the plan (10 nA per mV through the source); 8 mV is the plan's statement of the measured rest.
     - in_rest in ``signoff/spordel.toml``
   * - RC9
     - The clamp's sense copies placed at the ends of the matched arrays, where the dummies belong.
     - low
     - They were placed outside the dummies; the change was not kept.
     - none now
