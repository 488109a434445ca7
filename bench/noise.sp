Spordel input stage noise at zero input current
.param range200=0
.include chain.spice
VEN en_drive 0 {vdd}
IIN ref in_source dc 0 ac 1

* KLU returns wrong noise densities, so the sparse solver is kept for this deck.
.option sparse

* The VDD-good mirror of the level shifter runs at nanoamps at ss_cold and needs more than the default
* 100 Newton iterations.
.option itl1=500

.control
* A zero optran step turns the transient fallback off, so a failed operating point leaves no plot.
optran 1 1 1 0 1f 0

* OPERATING POINT
* Every figure starts at -1 in the constants plot, so a step that fails leaves a value that is refused.
setplot const
let valid = 1
let rest = 0
let supply = 0
let x_transfer = -1
let in_rms_na = -1
let in_source_na = -1
let in_density_pa = -1
let source_density_pa = -1
let trrandom_1ns_na = -1
let inverter_gain = -1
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

* TRANSIMPEDANCE TO X
* Each noise run leaves the integrated plot current. The spectra are in the plot before it.
if valid > 0
  noise v(xdut.xcore.x) iin dec 20 1k 100G 1
  strcmp missing $curplot const
  if $missing = 0
    let const.valid = 0
  else
    setplot previous
    let const.x_transfer = onoise_spectrum[0]/inoise_spectrum[0]
  end
end

* NOISE AT THE DECISION NODE
* inv1 sits in its linear region at zero input, so its output X1 carries the noise of X as far as inv1
* can follow it, plus its own. Referred back through the low-frequency transimpedance to X1, this is the
* noise against which the hysteresis current is set.
setplot const
if valid > 0
  noise v(xdut.xcore.x1) iin dec 20 1k 100G 1
  strcmp missing $curplot const
  if $missing = 0
    let const.valid = 0
  else
    setplot previous
    set spectra = $curplot
  end
end

* FIGURES
setplot const
if valid > 0
  setplot $spectra
  let freq = real(frequency)
  let stop = length(freq) - 1
  let output = onoise_spectrum
  let transfer = onoise_spectrum/inoise_spectrum
  let source = onoise_rsource
  let low = transfer[0]
  let power = integ(output*output)
  let source_power = integ(source*source)
  let near = (freq gt 0.95e6)*(freq lt 1.05e6)
  let const.in_rms_na = 1e9*sqrt(power[stop])/low
  let const.in_source_na = 1e9*sqrt(source_power[stop])/low
  let const.in_density_pa = 1e12*vecmax(inoise_spectrum*near)
  let const.source_density_pa = 1e12*vecmax(source*near)/low
  let const.inverter_gain = low/const.x_transfer

  * The function bench adds a Gaussian current held for 1 ns. Its rms is set so that, filtered by the
  * same transfer to X1, it gives X1 the rms noise found here.
  let phase = pi*freq*1n
  let hold = sin(phase)/phase
  let bandwidth = integ((transfer/low)^2*hold^2)
  let const.trrandom_1ns_na = const.in_rms_na/sqrt(2*1n*bandwidth[stop])
  setplot const
  let transimpedance_kohm = x_transfer/1e3

  * 4kT/R of the 100 kOhm source is 0.37 pA/rtHz at -20 C and 0.46 pA/rtHz at 110 C. A density
  * outside that band means the solver did not compute the noise.
  if source_density_pa < 0.3 or source_density_pa > 0.55
    echo "source noise $&source_density_pa pA/rtHz is not 4kT/R, no figure"
  else
    if inverter_gain < 5
      echo "inv1 gain $&inverter_gain at zero input, inv1 is not in its linear region, no figure"
    else
      if in_rms_na > 0 and trrandom_1ns_na > 0 and x_transfer > 0
        echo "in_rms_na = $&in_rms_na"
        echo "in_source_na = $&in_source_na"
        echo "in_density_pa = $&in_density_pa"
        echo "source_density_pa = $&source_density_pa"
        echo "trrandom_1ns_na = $&trrandom_1ns_na"
        echo "inverter_gain = $&inverter_gain"
        echo "transimpedance_kohm = $&transimpedance_kohm"
      end
    end
  end
end
.endc
.end
