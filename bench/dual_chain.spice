.include ../ip/cc_bias.spice
.include ../ip/cc_input.spice
.include ../ip/cc_pushpull.spice
.include ../ip/cc_inv.spice
.include ../ip/ls_hv.spice
.include ../ip/drv_hv.spice
.include ../ip/cc_core.spice
.include ../ip/cc_core_dual.spice
.include ../ip/spordel_dual.spice

.param fs={20u*(1+9*range200)}
.option method=gear reltol=1e-4

* SUPPLIES
VDD vdd 0 {vdd}
VDDH vddh 0 {vddh}

* PEAK CHANNEL
* Each bench drives EN through REN1 and the input through IIN1, which enters IN1 by VMEAS1.
IBIAS1 vdd ibias1 10u
VRANGE1 range_drive1 0 {range200*vdd}
RRANGE1 range_drive1 range1 1k
REN1 en_drive1 en1 1k
VREF1 ref1 0 {vdd/2}
VMEAS1 in_source1 in1 0
RSOURCE1 in1 ref1 100k
CSOURCE1 in1 ref1 50f
XSWITCH1 0 gate1 0 0 sg13_hv_nmos w=200u l=0.45u ng=20
XROUTE1 gate1 0 cparasitic c=20f   ; route from GATE1 to the switch, outside the IP

* VALLEY CHANNEL
IBIAS2 vdd ibias2 10u
VRANGE2 range_drive2 0 {range200*vdd}
RRANGE2 range_drive2 range2 1k
REN2 en_drive2 en2 1k
VREF2 ref2 0 {vdd/2}
VMEAS2 in_source2 in2 0
RSOURCE2 in2 ref2 100k
CSOURCE2 in2 ref2 50f
XSWITCH2 0 gate2 0 0 sg13_hv_nmos w=200u l=0.45u ng=20
XROUTE2 gate2 0 cparasitic c=20f   ; route from GATE2 to the switch, outside the IP

* CHIP
XDUT in1 range1 en1 ibias1 gate1 in2 range2 en2 ibias2 gate2 vdd vddh 0 spordel_dual

* WELL LOADS
* The drawn n-wells on signal nets, which the extracted netlists leave out: both cores' on IN and X,
* both level shifters' on the nodes of their VDD-good references.
.include cc_core_wells.spice
.include ls_hv_wells.spice
XWELLS1 in1 xdut.xcores.xcore1_x 0 cc_core_wells
XWELLS2 in2 xdut.xcores.xcore2_x 0 cc_core_wells
XLSWELLS1 xdut.xls1.ref_1 xdut.xls1.ref_2 xdut.xls1.vdd_ref 0 ls_hv_wells
XLSWELLS2 xdut.xls2.ref_1 xdut.xls2.ref_2 xdut.xls2.vdd_ref 0 ls_hv_wells
