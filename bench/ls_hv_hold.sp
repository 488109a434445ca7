Spordel level shifter alone, VDD-good hold through VDDH first and a VDD brown-out
.include ../ip/ls_hv.spice
.include ls_hv_wells.spice
.option method=gear reltol=1e-4

* SUPPLY SEQUENCE
* 0 to 1 us        VDDH rises, VDD at 0
* 1.3 to 2.3 us    VDD rises
* 2.5 to 2.7 us    A high, then low again
* 3.0 to 4.0 us    VDD browns out to 0, then returns by 5.0 us
VDDH vddh 0 pwl(0 0 1000n {vddh})
VDD vdd 0 pwl(0 0 1300n 0 2300n {vdd} 3000n {vdd} 4000n 0 4200n 0 5200n {vdd})

* INPUT
* A stays low, the state in which only the hold keeps Y high while VDD is invalid; the unpowered core
* leaves A at VSS. One pulse shows that Y follows A once VDD is valid.
VA a 0 pwl(0 0 2500n 0 2501n {vdd} 2700n {vdd} 2701n 0)

* LEVEL SHIFTER AND LOAD
* Y drives a copy of the gate driver's first stage; the ladder's wells are the drawn ones.
XDUT a y vdd vddh 0 ls_hv
XMN1 stage1 y 0 0 sg13_hv_nmos w=0.6u l=0.45u ng=1
XMP1 stage1 y vddh vddh sg13_hv_pmos w=1.5u l=0.45u ng=1
XWELLS xdut.ref_1 xdut.ref_2 xdut.vdd_ref 0 ls_hv_wells

.control
save v(y) v(a) v(vdd) v(vddh)
* Both supplies start at 0 with every node, so the start state is definite and no operating point is solved.
tran 0.5n 5400n 0 0.5n uic

* Y ONCE VALID
* Y must follow the pulse on A and end high with A low after each power-up, else no event count is printed.
let vddh_full = vecmax(v(vddh))
meas tran y_pulse min v(y) from=2600n to=2700n
meas tran y_before max v(y) from=2400n to=2500n
meas tran y_after max v(y) from=5300n to=5400n
let y_follows = 0
if (y_pulse gt 0.9*vddh_full) & (y_before lt 0.1*vddh_full) & (y_after lt 0.1*vddh_full)
  let y_follows = 1
end
echo "y_follows = $&y_follows"

* Y WITH VDD INVALID
* An event is one interval in which Y is below half of VDDH, which would turn the driver on, while VDD is
* below 0.7 V and VDDH above 0.1 V.
let high = (v(y) lt 0.5*v(vddh)) and (v(vdd) lt 0.7) and (v(vddh) gt 0.1)
let points = length(high)
let previous = high[0,points-2]
let current = high[1,points-1]
let starts = current gt previous
let hold_events = mean(starts)*length(starts) + high[0]
if y_follows
  echo "hold_events = $&hold_events"
end
meas tran hold_vdd find v(vdd) when v(y)=$&vddh_full/2 rise=1 from=3000n to=4200n
.endc
.end
