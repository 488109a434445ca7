VEN en_drive 0 {vdd}

* STEPS
* Settles at -istep, then two full cycles; each crossing is 1 ns wide.
IIN ref in_source pwl(0 {-istep} 300n {-istep} 301n {istep} 500n {istep} 501n {-istep}
+ 700n {-istep} 701n {istep} 900n {istep} 901n {-istep} 1100n {-istep})

.control
save i(vmeas) v(gate) v(vddh)
* The internal step is held to 0.2 ns rather than the print step; the edges still take short steps (note on the bench time step).
tran 0.02n 1100n 0 0.2n
set wr_singlescale
set wr_vecnames
wrdata wave.txt i(vmeas) v(gate) v(vddh)
.endc
