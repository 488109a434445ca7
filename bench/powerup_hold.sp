Spordel VDD-good hold, release on the first VDD rise and hold in one brown-out
.param polarity=1
.include powerup.spice

.control
save v(gate) v(vdd) v(vddh)
* The first 3.8 us of the power-up sequence: VDDH first, VDD up, then down to 0 V.
tran 1n 3800n 0 20n uic

* GATE ONCE VALID
* Both crossings are taken only from a GATE that rose past 90 % of VDDH and fell below 10 % again, so a
* hold that never lets go or never engages prints nothing and the run fails.
let vddh_full = vecmax(v(vddh))
meas tran gate_up min v(gate) from=2500n to=2700n
meas tran gate_down max v(gate) from=3750n to=3800n
let gate_cycled = (gate_up gt 0.9*vddh_full) & (gate_down lt 0.1*vddh_full)

* CROSSINGS
let gate_half = 0.5*vddh_full
let release_cross = -1
let hold_cross = -1
meas tran release_cross find v(vdd) when v(gate)=$&gate_half rise=1 from=1300n to=2700n
meas tran hold_cross find v(vdd) when v(gate)=$&gate_half fall=1 from=2700n to=3800n
if gate_cycled & (release_cross gt 0)
  echo "release_vdd = $&release_cross"
end
if gate_cycled & (hold_cross gt 0)
  echo "hold_vdd = $&hold_cross"
end
.endc
.end
