Spordel input offset, 20 uA range
.lib cornerMOSlv.lib mos_tt_mismatch
.param range200=0
.include chain.spice
VEN en_drive 0 {vdd}

* RAMPS
* 5 nA/ns from -1.5 uA up through zero and back down, so the delay moves a trip by about 10 nA.
IIN ref in_source pwl(0 -1.5u 200n -1.5u 800n 1.5u 1000n 1.5u 1600n -1.5u 1700n -1.5u)

.control
save i(vmeas) v(gate) v(vddh)
tran 0.05n 1700n
set wr_singlescale
set wr_vecnames
wrdata wave.txt i(vmeas) v(gate) v(vddh)
.endc
.end
