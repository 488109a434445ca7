Spordel power-up, VDDH first, VDD brown-out and VDD first
.include ../ip/cc_bias.spice
.include ../ip/cc_input.spice
.include ../ip/cc_pushpull.spice
.include ../ip/cc_inv.spice
.include ../ip/ls_hv.spice
.include ../ip/drv_hv.spice
.include ../ip/cc_core.spice
.include ../ip/spordel.spice

.param range200=0
.param fs={20u*(1+9*range200)}
.option method=gear reltol=1e-4

* SUPPLY SEQUENCE
* VDD edges take 1 us (1.2 V/us at tt) while VDDH is up.
* 0 to 1.3 us      VDDH rises in 1 us, VDD at 0
* 1.3 to 2.7 us    VDD rises, GATE goes high
* 2.7 to 5.4 us    VDD browns out to 0 and returns
* 5.4 to 7.3 us    VDD falls, then VDDH
* 7.3 to 9.4 us    VDD rises with VDDH at 0, then VDDH rises
VDD vdd 0 pwl(0 0 1300n 0 2300n {vdd} 2700n {vdd} 3700n 0 4000n 0 5000n {vdd}
+ 5400n {vdd} 6400n 0 7300n 0 7800n {vdd})
VDDH vddh 0 pwl(0 0 1000n {vddh} 6600n {vddh} 7100n 0 8000n 0 9000n {vddh})

* BIAS AND PINS
* EN is tied to VDD, so the channel is enabled whenever the core is powered.
* IBIAS keeps its 10 uA while VDD is at 0, as a bias source on another supply would.
IBIAS vdd ibias 10u
RRANGE range 0 1k
REN vdd en 1k

* SOURCE NETWORK
* The reference follows VDD, as it is taken from the core supply in the chip.
* The input stays at +FS, so GATE high is correct as soon as VDD is valid.
BREF ref 0 v=v(vdd)/2
IIN ref in_source dc {fs}
VMEAS in_source in 0
RSOURCE in ref 100k
CSOURCE in ref 50f

* CHIP
XDUT in range en ibias gate vdd vddh 0 spordel
XSWITCH 0 gate 0 0 sg13_hv_nmos w=200u l=0.45u ng=20

* WELL LOADS
* The drawn core's n-wells on IN and X, which its extracted netlist leaves out.
.include cc_core_wells.spice
XWELLS in xdut.xcore.x 0 cc_core_wells

.control
save v(gate) v(vdd) v(vddh) i(vddh)
tran 0.5n 9400n 0 0.5n

* GATE ONCE VALID
* GATE must reach 90 % of VDDH after each power-up, else no event count is printed.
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
* Static VDDH current with VDD at 0 and with VDD valid and GATE high, mostly the hold detector.
let iddh = -1e6*i(vddh)
meas tran iddh_off_ua avg iddh from=1100n to=1300n
meas tran iddh_on_ua avg iddh from=2500n to=2700n
.endc
.end
