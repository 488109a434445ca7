Spordel two-channel core, channel 1 delay on the 20 uA range with channel 2 held near its trip
.include ../ip/cc_bias.spice
.include ../ip/cc_input.spice
.include ../ip/cc_pushpull.spice
.include ../ip/cc_inv.spice
.include ../ip/cc_core.spice
.include ../ip/cc_core_dual.spice
.option method=gear reltol=1e-4

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IBIAS1 vdd ibias1 10u
IBIAS2 vdd ibias2 10u

* PIN DRIVERS
VRANGE1 range1_drive 0 0
RRANGE1 range1_drive range1 1k
VEN1 en1_drive 0 {vdd}
REN1 en1_drive en1 1k
VRANGE2 range2_drive 0 0
RRANGE2 range2_drive range2 1k
VEN2 en2_drive 0 {vdd}
REN2 en2_drive en2 1k

* SOURCE NETWORKS
* Channel 2 is held at -0.6 uA, three times the 20 uA range's hysteresis current below zero, on the
* side that the negative offset of the extracted core brings closer to its trip.
VREF ref 0 {vdd/2}
VMEAS1 in1_source in1 0
RSOURCE1 in1 ref 100k
CSOURCE1 in1 ref 50f
IIN1 ref in1_source pwl(0 -1u 300n -1u 301n 1u 500n 1u 501n -1u
+ 700n -1u 701n 1u 900n 1u 901n -1u 1100n -1u)
RSOURCE2 in2 ref 100k
CSOURCE2 in2 ref 50f
IIN2 ref in2 -0.6u

* CORES AND LOADS
XDUT in1 range1 en1 ibias1 a1 in2 range2 en2 ibias2 a2 vdd 0 cc_core_dual
XLOADP1 a1_n a1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1   ; input inverter of ls_hv
XLOADN1 a1_n a1 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XLOADP2 a2_n a2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XLOADN2 a2_n a2 0 0 sg13_lv_nmos w=1u l=0.13u ng=1

* WELL LOADS
* The n-wells of both drawn cores on IN and X, which the extracted netlist leaves out.
.include cc_core_wells.spice
XWELLS1 in1 xdut.xcore1_x 0 cc_core_wells
XWELLS2 in2 xdut.xcore2_x 0 cc_core_wells

* A1 falls when the input turns positive, so the delay meter gets its complement. The edges of A2
* are counted from 250 ns on, where channel 1 has settled, as crossings of VDD/2. Channel 2 is held
* negative, so A2 must also stay high: an A2 below 90 % of VDD there counts as one more edge, so that
* an A2 stuck low cannot pass.
.control
save i(vmeas1) v(a1) v(a2) v(in2) v(vdd)
tran 0.02n 1100n 0 0.2n
let a1_bar = v(vdd) - v(a1)
set wr_singlescale
set wr_vecnames
wrdata wave.txt i(vmeas1) a1_bar v(vdd)

let a2_high = v(a2) gt v(vdd)/2
let last = length(a2_high) - 1
let a2_changes = abs(a2_high[1,last] - a2_high[0,last-1]) * (time[1,last] ge 250n)
meas tran a2_min min v(a2) from=250n to=1100n
let a2_crossings = mean(a2_changes) * length(a2_changes)
let vdd_level = vecmax(v(vdd))
let a2_edges = a2_crossings
if a2_min lt 0.9*vdd_level
  let a2_edges = a2_crossings + 1
end
meas tran a2_max max v(a2) from=250n to=1100n
meas tran in2_min min v(in2) from=250n to=1100n
meas tran in2_max max v(in2) from=250n to=1100n
let a2_ripple_mv = 1000 * (a2_max - a2_min)
let in2_ripple_uv = 1e6 * (in2_max - in2_min)
echo "a2_edges = $&a2_edges"
echo "a2_ripple_mv = $&a2_ripple_mv"
echo "in2_ripple_uv = $&in2_ripple_uv"
.endc
.end
