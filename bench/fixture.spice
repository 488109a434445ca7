.param fs={20u*(1+9*range200)}
.option method=gear reltol=1e-4

* SUPPLIES AND BIAS
VDD vdd 0 {vdd}
VDDH vddh 0 {vddh}
IBIAS vdd ibias 10u

* PIN DRIVERS
* EN is driven by each bench through REN.
VRANGE range_drive 0 {range200*vdd}
RRANGE range_drive range 1k
REN en_drive en 1k

* SOURCE NETWORK
* The ideal input current enters through VMEAS, so i(vmeas) is the stimulus as applied.
VREF ref 0 {vdd/2}
VMEAS in_source in 0
RSOURCE in ref 100k
CSOURCE in ref 50f

* CHIP
XDUT in range en ibias gate vdd vddh 0 spordel
XSWITCH 0 gate 0 0 sg13_hv_nmos w=200u l=0.45u ng=20
XROUTE gate 0 cparasitic c=20f   ; route from GATE to the switch, outside the IP

* WELL LOADS
* The drawn n-wells on signal nets, which the extracted netlists leave out: the core's on IN and X,
* the level shifter's on the nodes of its VDD-good reference.
.include cc_core_wells.spice
.include ls_hv_wells.spice
XWELLS in xdut.xcore.x 0 cc_core_wells
XLSWELLS xdut.xls.ref_1 xdut.xls.ref_2 xdut.xls.vdd_ref 0 ls_hv_wells
