Spordel input loop peaking and follower headroom
.param range200=0
.include chain.spice
VEN en_drive 0 {vdd}
IIN ref in_source dc {fs} ac 1

.control
* A failed operating point would fall back to a transient from zero. Cut that transient to 1 fs so it
* leaves IN near 0 V, where the rest check below refuses the point.
optran 1 1 1 1f 1f 0

* SWEEP POINTS
setplot const
let full_scale = @iin[dc]
compose fractions values 0 0.1 (-0.1) 0.2 (-0.2) 1 (-1) 1.8 (-1.8)
let points = length(fractions)
let valid = 1
let worst_db = -1000
let worst_ua = 0
let gn_margin = 1000
let gp_margin = 1000
let rest = 0
let gn = 0
let gp = 0
let supply = 0
let low = 0
let high = 0
let peak_hz = 0
let track_n = 0
let track_p = 0
let open = 0

let k = 0
while k < points
  setplot const
  destroy all
  let input = fractions[k]*full_scale
  let input_ua = 1e6*input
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
  if 1000*(supply - gn) < gn_margin
    let gn_margin = 1000*(supply - gn)
  end
  if 1000*gp < gp_margin
    let gp_margin = 1000*gp
  end

  * CLOSED LOOP RESPONSE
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
  let const.track_n = real(v(xdut.xcore.gn)[0]/v(xdut.xcore.x)[0])
  let const.track_p = real(v(xdut.xcore.gp)[0]/v(xdut.xcore.x)[0])
  setplot const
  if low <= 0
    let valid = 0
    break
  end
  let peaking = 20*log10(high/low)
  echo "loop point: input $&input_ua uA, IN $&rest V, GN $&gn V, GP $&gp V, GN/X $&track_n, GP/X $&track_p, peaking $&peaking dB at $&peak_hz Hz"

  * A follower gate pinned at a rail no longer follows X, so the loop is open there and the ratio
  * above compares feedthrough with a near-zero low-frequency value. No peaking figure is printed then.
  if track_n < 0.5 or track_p < 0.5
    echo "loop open at $&input_ua uA, a follower gate is pinned at its rail"
    let open = open + 1
  end
  if peaking > worst_db
    let worst_db = peaking
    let worst_ua = input_ua
  end
  let k = k + 1
end

* FIGURES
setplot const
if valid > 0 and k = points
  if open = 0
    echo "peaking_db = $&worst_db"
    echo "peaking_at_ua = $&worst_ua"
  end
  echo "open_points = $&open"
  echo "gn_margin_mv = $&gn_margin"
  echo "gp_margin_mv = $&gp_margin"
end
.endc
.end
