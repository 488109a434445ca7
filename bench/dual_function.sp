Spordel two-channel function
.param range200=0
.include dual_chain.spice

* FULL SCALE
VFS full_scale 0 {fs}

* SAWTOOTHS
* The peak channel runs at 30 % duty from 200 ns and the valley channel at 70 % from 350 ns, so each channel's
* slow crossing falls on the other's 1 ns step. Each input is fs*(2D-1) minus a ramp from -fs to +fs.
.param low1={-1.4*fs} high1={0.6*fs} low2={-0.6*fs} high2={1.4*fs}
IIN1 ref1 in_source1 pwl(0 {low1} 200n {low1} 201n {high1} 700n {low1} 701n {high1} 1200n {low1} 1201n {high1}
+ 1700n {low1} 1701n {high1} 2200n {low1} 2201n {high1} 2700n {low1} 2701n {high1} 3200n {low1})
IIN2 ref2 in_source2 pwl(0 {low2} 350n {low2} 351n {high2} 850n {low2} 851n {high2} 1350n {low2} 1351n {high2}
+ 1850n {low2} 1851n {high2} 2350n {low2} 2351n {high2} 2850n {low2} 2851n {high2} 3350n {low2})

* ENABLES
* Both run to 950 ns. The valley channel is then off for one period of the peak channel, and the peak channel for
* one period of the valley channel. Each EN falls while its GATE is high and rises at a negative input, 130 ns and
* 320 ns before that channel's next step. Each input steps up to +1.4 FS or +0.6 FS while its channel is off.
VEN1 en_drive1 0 pwl(0 {vdd} 1780n {vdd} 1781n 0 2380n 0 2381n {vdd})
VEN2 en_drive2 0 pwl(0 {vdd} 950n {vdd} 951n 0 1720n 0 1721n {vdd})

.control
save i(vmeas1) i(vmeas2) v(gate1) v(gate2) v(en1) v(en2) v(vddh) v(vdd) v(full_scale)
tran 0.05n 2950n 0 0.2n
let input1 = i(vmeas1)/v(full_scale)
let input2 = i(vmeas2)/v(full_scale)
set wr_singlescale
set wr_vecnames
wrdata wave1.txt input1 v(gate1) v(vddh) v(en1) v(vdd)
wrdata wave2.txt input2 v(gate2) v(vddh) v(en2) v(vdd)
.endc
.end
