Spordel recovery from full scale
.param range200=0 final=0.04
.include chain.spice
VEN en_drive 0 {vdd}

* FULL SCALE
* Lets the meter read the input in full-scale units, so one band and grace serve both ranges.
VFS full_scale 0 {fs}

* STEPS
* 300 ns at -FS, a 1 ns step to -final FS, then 300 ns at +FS and a 1 ns step to +final FS.
* The follower current falls 25 times at each step (final = 0.04), while GATE must hold its state.
IIN ref in_source pwl(0 {-fs} 300n {-fs} 301n {-final*fs} 400n {-final*fs} 401n {fs}
+ 700n {fs} 701n {final*fs} 800n {final*fs})

.control
save i(vmeas) v(gate) v(vddh) v(en) v(vdd) v(full_scale) v(xdut.a)
tran 0.02n 800n 0 0.2n

* CLOSEST APPROACH OF A
* A after each step, on the side of mid-rail that the step keeps; negative once it has crossed.
meas tran a_low min v(xdut.a) from=301n to=400n
meas tran a_high max v(xdut.a) from=701n to=800n
let a_margin = 1000*min(a_low - v(vdd)[0]/2, v(vdd)[0]/2 - a_high)
echo "a_margin_mv = $&a_margin"

let input = i(vmeas)/v(full_scale)
set wr_singlescale
set wr_vecnames
wrdata wave.txt input v(gate) v(vddh) v(en) v(vdd)
.endc
.end
