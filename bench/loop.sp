Spordel input loop peaking and follower headroom
.param range200=0
.include chain.spice
VEN en_drive 0 {vdd}
IIN ref in_source dc {fs} ac 1

* LOOP GAIN PROBE
* A second AC run injects here instead of at IN. The two runs give the forward gain IN to X and the
* return X to IN, and so the loop gain without breaking the loop. It carries no DC current.
IPROBE 0 xdut.xcore.x dc 0 ac 0

* The VDD-good mirror of the level shifter runs at nanoamps at ss_cold and needs more than the default
* 100 Newton iterations at zero input.
.option itl1=500

.control
* A zero optran step turns the transient fallback off, so a failed operating point leaves no plot and
* the point is refused instead of linearised about an unsettled state.
optran 1 1 1 0 1f 0

* SWEEP POINTS
setplot const
let full_scale = @iin[dc]
compose fractions values 0 0.1 (-0.1) 0.2 (-0.2) 1 (-1) 1.8 (-1.8)
let points = length(fractions)
let valid = 1
let worst_db = -1000
let worst_ua = 0
let open = 0
let open_in_range = 0
let gn_margin = 0
let gp_margin = 0
let rest_mv = -1
let rest = 0
let gn = 0
let gp = 0
let supply = 0
let low = 0
let high = 0
let peak_hz = 0
let loop_dc = -1e30
let crossing_hz = 0
let phase_margin = 0

let k = 0
while k < points
  setplot const
  destroy all
  let input = fractions[k]*full_scale
  let input_ua = 1e6*input
  let low = 0
  let high = 0
  let loop_dc = -1e30
  let crossing_hz = 0
  let phase_margin = 0
  alter iin dc = $&input

  * OPERATING POINT
  op
  strcmp missing $curplot const
  if $missing = 0
    let const.valid = 0
    break
  end
  let const.rest = v(in)
  let const.gn = v(xdut.xcore.gn)
  let const.gp = v(xdut.xcore.gp)
  let const.supply = v(vdd)
  setplot const
  if abs(rest - supply/2) > supply/4
    echo "operating point refused at $&input_ua uA, IN rests at $&rest V"
    let valid = 0
    break
  end
  * HEADROOM AT ZERO INPUT
  if fractions[k] = 0
    let gn_margin = 1000*(supply - gn)
    let gp_margin = 1000*gp
    let rest_mv = 1000*abs(rest - supply/2)
  end

  * CLOSED LOOP RESPONSE
  alter iin ac = 1
  alter iprobe ac = 0
  ac dec 20 1k 100G
  strcmp missing $curplot const
  if $missing = 0
    let const.valid = 0
    break
  end
  let gain = abs(v(xdut.xcore.gn))
  let const.low = gain[0]
  let const.high = vecmax(gain)
  let const.peak_hz = vecmax(real(frequency)*(gain ge vecmax(gain)))
  let forward = v(xdut.xcore.x)/v(in)
  set response = $curplot
  setplot const
  if low <= 0
    let valid = 0
    break
  end
  let peaking = 20*log10(high/low)

  * LOOP GAIN
  alter iin ac = 0
  alter iprobe ac = 1
  ac dec 20 1k 100G
  strcmp missing $curplot const
  if $missing = 0
    let const.valid = 0
    break
  end
  let loop_gain = -{$response}.forward*v(in)/v(xdut.xcore.x)
  let loop_mag = abs(loop_gain)
  let loop_phase = 180*cph(loop_gain)/pi
  let above = loop_mag ge 1
  let const.loop_dc = real(loop_gain[0])
  let const.crossing_hz = vecmax(real(frequency)*above)
  let at_crossing = real(frequency) eq vecmax(real(frequency)*above)
  let const.phase_margin = 180 + mean(loop_phase*at_crossing)*length(at_crossing)
  setplot const
  if loop_dc < -1e29
    let valid = 0
    break
  end

  * A follower whose gate is pinned at its rail no longer follows X. Its loop gain falls under one, the
  * loop is open and the response to GN is feedthrough, so no peaking is taken from that point.
  if loop_dc < 1
    echo "loop point: input $&input_ua uA, IN $&rest V, GN $&gn V, GP $&gp V, loop gain $&loop_dc, loop open"
    let open = open + 1
    if abs(fractions[k]) <= 1
      let open_in_range = open_in_range + 1
    end
  else
    echo "loop point: input $&input_ua uA, IN $&rest V, GN $&gn V, GP $&gp V, loop gain $&loop_dc, crossing $&crossing_hz Hz, phase margin $&phase_margin deg, peaking $&peaking dB at $&peak_hz Hz"
    if peaking > worst_db
      let worst_db = peaking
      let worst_ua = input_ua
    end
  end
  let k = k + 1
end

* FIGURES
* Past full scale the conducting follower set can run out of gate drive, and its gate then reaches the
* rail. Such points are counted in open_points and left out of the peaking. An open point within full
* scale is a headroom failure, so no peaking is printed then.
setplot const
if valid > 0 and k = points
  if open_in_range = 0
    echo "peaking_db = $&worst_db"
    echo "peaking_at_ua = $&worst_ua"
  else
    echo "loop open within full scale at $&open_in_range points, no peaking figure"
  end
  echo "open_points = $&open"
  echo "gn_margin_mv = $&gn_margin"
  echo "gp_margin_mv = $&gp_margin"
  if rest_mv >= 0
    echo "rest_mv = $&rest_mv"
  end
end
.endc
.end
