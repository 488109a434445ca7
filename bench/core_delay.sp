Spordel core delay, 20 uA range, level-shifter input inverter on A
.include ../ip/cc_bias.spice
.include ../ip/cc_input.spice
.include ../ip/cc_pushpull.spice
.include ../ip/cc_inv.spice
.include ../ip/cc_core.spice
.option method=gear reltol=1e-4

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IBIAS vdd ibias 10u

* PIN DRIVERS
VRANGE range_drive 0 0
RRANGE range_drive range 1k
VEN en_drive 0 {vdd}
REN en_drive en 1k

* SOURCE NETWORK
VREF ref 0 {vdd/2}
VMEAS in_source in 0
RSOURCE in ref 100k
CSOURCE in ref 50f
IIN ref in_source pwl(0 -1u 300n -1u 301n 1u 500n 1u 501n -1u
+ 700n -1u 701n 1u 900n 1u 901n -1u 1100n -1u)

* CORE AND LOAD
XDUT in range en ibias a vdd 0 cc_core
XLOADP a_n a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1   ; input inverter of ls_hv
XLOADN a_n a 0 0 sg13_lv_nmos w=1u l=0.13u ng=1

* WELL LOADS
* The drawn core's n-wells on IN and X, which its extracted netlist leaves out.
.include cc_core_wells.spice
XWELLS in xdut.x 0 cc_core_wells

* A falls when the input turns positive, so the delay meter gets its complement.
.control
save i(vmeas) v(a) v(vdd)
* The internal step is held to 0.2 ns rather than the print step; the edges still take short steps (note on the bench time step).
tran 0.02n 1100n 0 0.2n
let a_bar = v(vdd) - v(a)
set wr_singlescale
set wr_vecnames
wrdata wave.txt i(vmeas) a_bar v(vdd)
.endc
.end
