Spordel gate driver, GATE edges into the switch
.include ../ip/drv_hv.spice
.option method=gear reltol=1e-4

* SUPPLY
VDDH vddh 0 {vddh}

* INPUT
* A copy of the level shifter's output inverter drives Y, from 1 ns edges.
VDRIVE drive 0 pwl(0 {vddh} 20n {vddh} 21n 0 120n 0 121n {vddh} 220n {vddh})
XMON y drive 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
XMOP y drive vddh vddh sg13_hv_pmos w=2u l=0.45u ng=1

* DRIVER AND LOAD
* The route from GATE to the switch lies outside the IP and stays an estimate.
XDUT y gate vddh 0 drv_hv
XROUTE gate 0 cparasitic c=20f
XSWITCH 0 gate 0 0 sg13_hv_nmos w=200u l=0.45u ng=20

* Y rising makes GATE fall.
.control
save v(y) v(gate) v(vddh)
tran 0.01n 220n 0 0.05n
let low = 0.1*vecmax(v(vddh))
let middle = 0.5*vecmax(v(vddh))
let high = 0.9*vecmax(v(vddh))
meas tran fall_time trig v(gate) val=$&high fall=1 targ v(gate) val=$&low fall=1
meas tran rise_time trig v(gate) val=$&low rise=1 targ v(gate) val=$&high rise=1
meas tran fall_delay trig v(y) val=$&middle rise=1 targ v(gate) val=$&middle fall=1
meas tran rise_delay trig v(y) val=$&middle fall=1 targ v(gate) val=$&middle rise=1
let edge_ns = 1e9*fall_time
if rise_time gt fall_time
  let edge_ns = 1e9*rise_time
end
let delay_ns = 1e9*fall_delay
if rise_delay gt fall_delay
  let delay_ns = 1e9*rise_delay
end
echo "edge_ns = $&edge_ns"
echo "delay_ns = $&delay_ns"
.endc
.end
