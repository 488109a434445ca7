Spordel input offset, 20 uA range
.lib cornerMOSlv.lib mos_tt_mismatch
.param range200=0
.include chain.spice
VEN en_drive 0 {vdd}

* RAMPS
* 6 nA/ns from -3 uA up through zero and back down. The span holds an offset of 2.5 uA plus the hysteresis, so a
* sample far outside the row still gives a figure. The delay moves each trip by about 25 nA, equal and opposite on
* the two ramps, so the mean is unmoved.
IIN ref in_source pwl(0 -3u 200n -3u 1200n 3u 1400n 3u 2400n -3u 2500n -3u)

.control
save i(vmeas) v(gate) v(vddh)
* The internal step is held to 0.2 ns rather than the print step; the edges still take short steps (note on the bench time step).
tran 0.05n 2500n 0 0.2n
set wr_singlescale
set wr_vecnames
wrdata wave.txt i(vmeas) v(gate) v(vddh)
.endc
.end
