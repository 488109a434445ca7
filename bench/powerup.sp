Spordel power-up, VDDH first, VDD brown-out and VDD first
.param polarity=1
.include powerup.spice

.control
save v(gate) v(vdd) v(vddh) i(vddh)
* Both supplies start at 0 with every node, so the start state is definite and no operating point is solved.
tran 1n 9400n 0 20n uic

* GATE ONCE VALID
* With +FS in, GATE must reach 90 % of VDDH after each power-up, else no event count is printed.
let vddh_full = vecmax(v(vddh))
let gate_valid = 0.9*vddh_full
meas tran gate_first min v(gate) from=2500n to=2700n
meas tran gate_return min v(gate) from=5200n to=5400n
meas tran gate_last min v(gate) from=9200n to=9400n
let gate_high_after = 0
if (gate_first gt gate_valid) & (gate_return gt gate_valid) & (gate_last gt gate_valid)
  let gate_high_after = 1
end
echo "gate_high_after = $&gate_high_after"

* GATE WITH VDD INVALID
* An event is one interval in which GATE is above 10 % of VDDH while VDD is below 0.7 V. GATE must also be above
* 1 mV: with both supplies at 0, 10 % of VDDH is 0 V, and the nanovolts that the operating point leaves on GATE
* would count as an event (note on the power-up hold).
let invalid = v(vdd) lt 0.7
let high = (v(gate) gt 0.1*v(vddh)) and (v(gate) gt 1m) and invalid
let points = length(high)
let previous = high[0,points-2]
let current = high[1,points-1]
let starts = current gt previous
let gate_high_events = mean(starts)*length(starts) + high[0]
let gate_worst_v = vecmax(v(gate)*invalid)
if gate_high_after
  echo "gate_high_events = $&gate_high_events"
  echo "gate_worst_v = $&gate_worst_v"
end

* HOLD THRESHOLD
* VDD where GATE crosses half of VDDH on the first rise and in the brown-out, ramp lag included.
let gate_half = 0.5*vddh_full
meas tran release_vdd find v(vdd) when v(gate)=$&gate_half rise=1 from=1300n to=2700n
meas tran hold_vdd find v(vdd) when v(gate)=$&gate_half fall=1 from=2700n to=3700n

* DRIVER SUPPLY CURRENT
* Static VDDH current with VDD at 0 and with VDD valid and GATE high, mostly the hold detector. The VDD-off
* current is taken at the end of the brown-out, because at the cold corners the detector is still settling
* in the 0.3 us after VDDH reaches its value.
let iddh = -1e6*i(vddh)
meas tran iddh_off_ua avg iddh from=3800n to=4000n
meas tran iddh_on_ua avg iddh from=2500n to=2700n
.endc
.end
