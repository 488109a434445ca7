VEN en_drive 0 {vdd}

* SAWTOOTH
* The input is fs*(2D-1) minus a ramp from -fs to +fs that falls back in 1 ns, so GATE should be high for D of each period.
* Each fall starts on a period boundary of the duty meter. A fall that ended on the boundary would put the input
* crossing up to 0.9 ns before it, and a chain faster than that would have its rising edge scored in the wrong period.
.param dfrac={duty/100}
IIN ref in_source pwl(0 {2*(dfrac-1)*fs} 1n {2*dfrac*fs}
+ 500n {2*(dfrac-1)*fs} 501n {2*dfrac*fs} 1000n {2*(dfrac-1)*fs} 1001n {2*dfrac*fs}
+ 1500n {2*(dfrac-1)*fs} 1501n {2*dfrac*fs} 2000n {2*(dfrac-1)*fs})

.control
save i(vmeas) v(gate) v(vddh)
* The internal step is held to 0.2 ns rather than the print step; the edges still take short steps (note on the bench time step).
tran 0.05n 2000n 0 0.2n
set wr_singlescale
set wr_vecnames
wrdata wave.txt i(vmeas) v(gate) v(vddh)
.endc
