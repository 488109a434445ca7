VEN en_drive 0 {vdd}

* SAWTOOTH
* The input is fs*(2D-1) minus a ramp from -fs to +fs over 500 ns that falls back in 1 ns, so GATE should be high for D of each period.
.param dfrac={duty/100}
IIN ref in_source pwl(0 {2*dfrac*fs} 499n {2*(dfrac-1)*fs} 500n {2*dfrac*fs}
+ 999n {2*(dfrac-1)*fs} 1000n {2*dfrac*fs} 1499n {2*(dfrac-1)*fs} 1500n {2*dfrac*fs} 1999n {2*(dfrac-1)*fs} 2000n {2*dfrac*fs})

.control
save i(vmeas) v(gate) v(vddh)
tran 0.05n 2000n
set wr_singlescale
set wr_vecnames
wrdata wave.txt i(vmeas) v(gate) v(vddh)
.endc
