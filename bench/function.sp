Spordel whole-chain function
.param range200=0
.include chain.spice

* FULL SCALE
* Lets the control block write the input in full-scale units, so one band and grace serve both ranges.
VFS full_scale 0 {fs}

* ENABLE
* Low at +FS, at +1.8 FS, through zero and -FS/20, and at -FS.
* It rises at -FS/20 and at -FS, where GATE must stay low through the start-up.
VEN en_drive 0 pwl(0 {vdd} 1300n {vdd} 1301n 0 1500n 0 1501n {vdd}
+ 1700n {vdd} 1701n 0 1900n 0 1901n {vdd} 2000n {vdd} 2001n 0 2300n 0 2301n {vdd}
+ 2500n {vdd} 2501n 0 2700n 0 2701n {vdd})

* INPUT
* Two sawtooth periods at 50 % duty, the enable cases, then a slow crossing up and down.
* The crossing runs at FS/40000 per ns (0.5 nA/ns on the 20 uA range) over +-0.04 FS, which spans the rest error of 50 mV that the budgets allow.
IIN ref in_source pwl(0 {fs} 200n {fs} 700n {-fs} 701n {fs} 1201n {-fs} 1202n {fs}
+ 1600n {fs} 1601n {1.8*fs} 2100n {1.8*fs} 2101n 0 2200n 0 2201n {-0.05*fs}
+ 2400n {-0.05*fs} 2401n {-fs} 2800n {-fs} 2801n {-0.04*fs} 2900n {-0.04*fs}
+ 6100n {0.04*fs} 6200n {0.04*fs} 9400n {-0.04*fs} 9500n {-0.04*fs})

* NOISE
* Transient analysis is noiseless, so a seeded random current stands in for the input noise. Its 1 ns samples carry
* the rms input noise of the noise bench at ff_hot, the noisiest corner, over the loop bandwidth.
.param noise_rms={35n + 125n*range200}
INOISE ref in trrandom(2 1n 0 {noise_rms} 0)

.control
save i(vmeas) v(gate) v(vddh) v(en) v(vdd) v(full_scale) v(in) i(vdd)
* The internal step is held to 0.5 ns. With free steps the 200 uA run at ff_hot stopped at the down crossing with
* 'timestep too small'.
tran 0.2n 9500n 0 0.5n

* DISABLED STATE
* IN and the core current once EN has been low for 50 ns. The 10 uA bench bias current is taken out of the VDD current.
meas tran in_fs_min min v(in) from=1350n to=1500n
meas tran in_fs_max max v(in) from=1350n to=1500n
meas tran in_peak_min min v(in) from=1750n to=1900n
meas tran in_peak_max max v(in) from=1750n to=1900n
meas tran in_zero_min min v(in) from=2150n to=2200n
meas tran in_zero_max max v(in) from=2150n to=2200n
meas tran in_neg_min min v(in) from=2550n to=2700n
meas tran in_neg_max max v(in) from=2550n to=2700n
meas tran idd_fs avg i(vdd) from=1350n to=1500n
meas tran idd_peak avg i(vdd) from=1750n to=1900n
meas tran idd_zero avg i(vdd) from=2150n to=2200n
meas tran idd_neg avg i(vdd) from=2550n to=2700n
let in_extremes = 0*vector(8)
let in_extremes[0] = abs(in_fs_min)
let in_extremes[1] = abs(in_fs_max)
let in_extremes[2] = abs(in_peak_min)
let in_extremes[3] = abs(in_peak_max)
let in_extremes[4] = abs(in_zero_min)
let in_extremes[5] = abs(in_zero_max)
let in_extremes[6] = abs(in_neg_min)
let in_extremes[7] = abs(in_neg_max)
let idd_disabled = 0*vector(4)
let idd_disabled[0] = -idd_fs
let idd_disabled[1] = -idd_peak
let idd_disabled[2] = -idd_zero
let idd_disabled[3] = -idd_neg
let in_disabled_mv = 1000*vecmax(in_extremes)
let idd_disabled_ua = 1e6*vecmax(idd_disabled) - 10
echo "in_disabled_mv = $&in_disabled_mv"
echo "idd_disabled_ua = $&idd_disabled_ua"
let input = i(vmeas)/v(full_scale)
set wr_singlescale
set wr_vecnames
wrdata wave.txt input v(gate) v(vddh) v(en) v(vdd)
.endc
.end
