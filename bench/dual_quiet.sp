Spordel quiet channel beside a switching one
.param range200=0 quiet=2 side=-1
.include dual_chain.spice
VEN1 en_drive1 0 {vdd}
VEN2 en_drive2 0 {vdd}

* FULL SCALE
VFS full_scale 0 {fs}

* INPUTS
* The channel named by quiet holds side*level for the whole run. The other steps between -1.8 FS and +1.8 FS.
.param level={0.05*fs}
.param stepping1={quiet-1} stepping2={2-quiet}
.param low1={-1.8*fs*stepping1+side*level*(1-stepping1)} high1={1.8*fs*stepping1+side*level*(1-stepping1)}
.param low2={-1.8*fs*stepping2+side*level*(1-stepping2)} high2={1.8*fs*stepping2+side*level*(1-stepping2)}
IIN1 ref1 in_source1 pwl(0 {low1} 200n {low1} 201n {high1} 300n {high1} 301n {low1} 400n {low1} 401n {high1} 500n {high1})
IIN2 ref2 in_source2 pwl(0 {low2} 200n {low2} 201n {high2} 300n {high2} 301n {low2} 400n {low2} 401n {high2} 500n {high2})

.control
save i(vmeas1) i(vmeas2) v(gate1) v(gate2) v(en1) v(en2) v(vddh) v(vdd) v(full_scale)
tran 0.05n 500n 0 0.2n
let input1 = i(vmeas1)/v(full_scale)
let input2 = i(vmeas2)/v(full_scale)
set wr_singlescale
set wr_vecnames
wrdata wave1.txt input1 v(gate1) v(vddh) v(en1) v(vdd)
wrdata wave2.txt input2 v(gate2) v(vddh) v(en2) v(vdd)
.endc
.end
