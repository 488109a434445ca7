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

* TIME STEP
* The decks cap the step at 20 ns and tighten the truncation error to trtol=1 in place of a flat 0.5 ns
* ceiling. Steps stay short wherever GATE, the hold or the core move and grow on the flat stretches, so
* one full sequence costs about 6 s in place of 38 s (note on the spread of the VDD-good hold).
.option trtol=1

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
* The input stays at +FS or -FS, as each deck sets polarity.
BREF ref 0 v=v(vdd)/2
IIN ref in_source dc {polarity*fs}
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
