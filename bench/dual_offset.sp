Spordel input offset of both channels
.lib cornerMOSlv.lib mos_tt_mismatch
.param range200=0
.include dual_chain.spice
VEN1 en_drive1 0 {vdd}
VEN2 en_drive2 0 {vdd}

* RAMPS
* Both inputs ramp together at FS/us (20 nA/ns on the 20 uA range) over +-0.1 FS. The single-channel deck's 6 nA/ns
* would make the 60 runs of the offset row too long for CI. The delay moves each trip by about 0.1 uA, equal and
* opposite on the two ramps, so the mean stays within 6 nA of the slow ramp's (note on the second channel).
.param span={0.1*fs}
IIN1 ref1 in_source1 pwl(0 {-span} 150n {-span} 350n {span} 550n {-span} 600n {-span})
IIN2 ref2 in_source2 pwl(0 {-span} 150n {-span} 350n {span} 550n {-span} 600n {-span})

.control
save i(vmeas1) i(vmeas2) v(gate1) v(gate2) v(vddh)
tran 0.05n 600n 0 0.2n
set wr_singlescale
set wr_vecnames
wrdata wave1.txt i(vmeas1) v(gate1) v(vddh)
wrdata wave2.txt i(vmeas2) v(gate2) v(vddh)
.endc
.end
