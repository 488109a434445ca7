Spordel gate clamp settling
.param range200=0 level=-1.8
.include chain.spice
VEN en_drive 0 {vdd}
IIN ref in_source dc {level*fs}

* KICK
* 2 fC into X once the operating point holds, with the clamp engaged at +-1.8 FS. The clamp loop must
* let X settle; a ringing or oscillating loop leaves X moving 30 ns later.
IKICK 0 xdut.xcore.x pulse(0 2u 40n 0.1n 0.1n 1n 1)

.control
save v(xdut.xcore.x) v(xdut.xcore.xinput_bn) v(xdut.xcore.xinput_bp)
tran 0.05n 120n 0 0.05n
meas tran kick_high max v(xdut.xcore.x) from=40n to=70n
meas tran kick_low min v(xdut.xcore.x) from=40n to=70n
meas tran late_high max v(xdut.xcore.x) from=70n to=120n
meas tran late_low min v(xdut.xcore.x) from=70n to=120n
meas tran bn find v(xdut.xcore.xinput_bn) at=39n
meas tran bp find v(xdut.xcore.xinput_bp) at=39n
let kick = 1000*(kick_high - kick_low)
let ripple = 1000*(late_high - late_low)
echo "kick_mv = $&kick"
echo "ripple_mv = $&ripple"
.endc
.end
