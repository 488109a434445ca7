VEN en_drive 0 {vdd}

* STEPS
* Settles at -istep, then two full cycles; each crossing is 1 ns wide.
IIN ref in_source pwl(0 {-istep} 300n {-istep} 301n {istep} 500n {istep} 501n {-istep}
+ 700n {-istep} 701n {istep} 900n {istep} 901n {-istep} 1100n {-istep})

.control
save i(vmeas) v(gate) v(vddh)
tran 0.02n 1100n
set wr_singlescale
set wr_vecnames
wrdata wave.txt i(vmeas) v(gate) v(vddh)
.endc
