* halrail chopped noise estimate

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../blocks/halrail_bias.spice
.include ../blocks/halrail_inpair.spice
.include ../blocks/halrail_fold.spice
.include ../blocks/halrail_out.spice
.include ../blocks/halrail_load.spice
.include ../blocks/halrail_chopin.spice
.include ../blocks/halrail_chopmid.spice
.include ../blocks/halrail_phase.spice
.include ../blocks/halrail_ctrl.spice
.include ../blocks/halrail.spice

* The chopper is held in phase A, and the chopped spectrum is estimated from the
* unchopped one. ngspice has no periodic noise analysis, so these are estimates.
.options sparse
.param chop_frequency=200k
vin src 0 dc {vdd/2} ac 1

.include fixture.sp
vfb out inn 0

.control
set num_threads=1

* input-referred spectrum at the odd harmonics of the chopping frequency
* Chopping folds the band around each odd harmonic k to the base band with a
* weight of 8/(pi^2 k^2). The sweep steps by the chopping frequency, so point
* i lies at harmonic i + 1, and the weight past the last odd harmonic is
* applied there.
let harmonics = 25
let fch = 200e3
let stop = harmonics * fch
noise v(out) vin lin $&harmonics $&fch $&stop
setplot noise1
let spectrum = inoise_spectrum
let power = 0
let weight = 0
let index = 0
while index < harmonics
  let k = index + 1
  let term = 8 / (pi^2 * k^2)
  let power = power + term * spectrum[index]^2
  let weight = weight + term
  let index = index + 2
end
let last = harmonics - 1
let power = power + (1 - weight) * spectrum[last]^2
if weight < 0.9
  echo "error: odd harmonics hold only $&weight of the weight"
  quit 1
end
let noise_chopped_nv = sqrt(power) * 1e9
echo "noise_chopped_nv = $&noise_chopped_nv"

* chopped noise over the ECG band, 0.05 Hz to 150 Hz
* The chopped spectrum is flat there, at its estimate.
let band_chopped_uv = sqrt(power * (150 - 0.05)) * 1e6
echo "band_chopped_uv = $&band_chopped_uv"

* unchopped spectrum at 1 kHz
noise v(out) vin lin 1 1k 1k
setplot noise3
let noise_nv = inoise_spectrum * 1e9
echo "noise_nv = $&noise_nv"

* unchopped noise over the ECG band
* The last plot that the analysis leaves current holds the integrated noise.
noise v(out) vin dec 20 0.05 150
let band_uv = inoise_total * 1e6
echo "band_uv = $&band_uv"
.endc

.end
