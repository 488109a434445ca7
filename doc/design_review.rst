Design review
=============

The plan was reviewed before any circuit was drawn, with only the specification and the plan in hand. Each fault below comes with the case that breaks it. The first eleven were fixed in the plan before design work began. Four more came from a second reading of the plan. The first three of them were checked by simulating the circuit as built, and the fourth by the benches of the second channel. Four came from the review of a proposed change to the input stage, which was rejected, and the last six from a reading of the drawn core and its signed figures.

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
     - Followers in deep weak inversion, PMOS bodies on IN, headroom margins printed. The design still falls short: at ss_cold and ss_hot the loop opens inside full scale, which stands in the pending list. Three attempts are recorded in the note on the input loop (the Iq sweep, wider units, NMOS bodies on IN), and none closes ss_cold.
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
     - third attempt at the slow-corner loop (input loop note), run by ``make loop-attempts`` on a copy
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
     - delay20 at ss_cold. The PMOS followers' n-well sits on IN and the replicas' on X, and the kit's Magic extraction has no well capacitance, so roughly 20 fF to 30 fF on IN (hand estimate, against 69.5 fF extracted) and half that on X were in no bench.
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
