Spordel power-up with the input at -FS, VDDH first, VDD brown-out and VDD first
.param polarity=-1
.include powerup.spice

.control
save v(gate) v(vdd) v(vddh)
* Both supplies start at 0 with every node, so the start state is definite and no operating point is solved.
tran 1n 9400n 0 20n uic

* GATE AT ANY TIME
* With -FS in, GATE must stay low throughout, so an event is any interval with GATE above 10 % of VDDH
* and above 1 mV, whatever VDD is doing. This covers the window between 0.7 V and the release of the hold.
let high = (v(gate) gt 0.1*v(vddh)) and (v(gate) gt 1m)
let points = length(high)
let previous = high[0,points-2]
let current = high[1,points-1]
let starts = current gt previous
let gate_high_events = mean(starts)*length(starts) + high[0]
let gate_worst_v = vecmax(v(gate))
echo "gate_high_events = $&gate_high_events"
echo "gate_worst_v = $&gate_worst_v"
.endc
.end
