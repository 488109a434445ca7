Spordel input stage noise at zero input current
.param range200=0
.include chain.spice
VEN en_drive 0 {vdd}
IIN ref in_source dc 0 ac 1

* KLU returns wrong noise densities, so the sparse solver is kept for this deck.
.option sparse

.control
optran 1 1 1 1f 1f 0

* OPERATING POINT
setplot const
let valid = 1
let rest = 0
let supply = 0
op
strcmp missing $curplot const
if $missing = 0
  let const.valid = 0
end
if valid > 0
  let const.rest = v(in)
  let const.supply = v(vdd)
  setplot const
  if abs(rest - supply/2) > supply/4
    echo "operating point refused, IN rests at $&rest V"
    let valid = 0
  end
end

* NOISE AT X
* The noise transfer from IIN to X is onoise over inoise, so the same run gives the transimpedance
* that refers the noise at X back to the input.
if valid > 0
  setplot const
  noise v(xdut.xcore.x) iin dec 20 1k 100G 1
  strcmp missing $curplot const
  if $missing = 0
    let const.valid = 0
  end
end

* LOOP BANDWIDTH
* The band ends where the transimpedance to X first falls 3 dB under its low-frequency value, past
* any peaking. Noise above it reaches X only from the devices on X and is not counted.
if valid > 0
  setplot noise1
  let freq = real(frequency)
  let output = onoise_spectrum
  let transfer = onoise_spectrum/inoise_spectrum
  let source = onoise_rsource
  let low = transfer[0]
  let past = freq ge vecmax(freq*(transfer ge vecmax(transfer)))
  let below = past*(transfer lt low/sqrt(2))
  let band_edge = vecmin(freq + 1e30*(1 - below))
  let inside = freq le band_edge
  let power = integ(output*output*inside)
  let source_power = integ(source*source*inside)
  let full_power = integ(output*output)
  let stop = length(freq) - 1
  let in_rms_na = 1e9*sqrt(power[stop])/low
  let in_source_na = 1e9*sqrt(source_power[stop])/low
  let in_full_na = 1e9*sqrt(full_power[stop])/low
  let near = (freq gt 0.95e6)*(freq lt 1.05e6)
  let in_density_pa = 1e12*vecmax(inoise_spectrum*near)
  let source_density_pa = 1e12*vecmax(source*near)/low
  let bandwidth_mhz = band_edge/1e6
  let transimpedance_kohm = low/1e3
  if band_edge < 1e30 and low > 0
    echo "in_rms_na = $&in_rms_na"
    echo "in_source_na = $&in_source_na"
    echo "in_full_band_na = $&in_full_na"
    echo "in_density_pa = $&in_density_pa"
    echo "source_density_pa = $&source_density_pa"
    echo "bandwidth_mhz = $&bandwidth_mhz"
    echo "transimpedance_kohm = $&transimpedance_kohm"
  end
end
.endc
.end
