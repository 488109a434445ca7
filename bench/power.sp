Spordel core supply power, 20 uA range, input at +1 uA
.param range200=0
.include chain.spice
VEN en_drive 0 {vdd}
IIN ref in_source dc 1u

* VDD feeds the core and the 10 uA bias current, never the driver supply
.save i(vdd)
.tran 0.1n 400n
.meas tran idd avg i(vdd) from=200n to=400n
.meas tran core_uw param='-idd*vdd*1e6'
.end
