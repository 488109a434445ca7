Spordel input offset, 200 uA range
.lib cornerMOSlv.lib mos_tt_mismatch
.param range200=1
.include chain.spice
VEN en_drive 0 {vdd}

* RAMPS
* 60 nA/ns from -30 uA up through zero and back down, ten times the slope of the 20 uA range deck.
IIN ref in_source pwl(0 -30u 200n -30u 1200n 30u 1400n 30u 2400n -30u 2500n -30u)

.control
save i(vmeas) v(gate) v(vddh)
tran 0.05n 2500n 0 0.2n
set wr_singlescale
set wr_vecnames
wrdata wave.txt i(vmeas) v(gate) v(vddh)
.endc
.end
