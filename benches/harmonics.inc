* HARMONICS OF THE DIFFERENTIAL OUTPUT
* The transient must hold whole periods of the tone, and tone_hz and tone_amplitude must be set
let diff = v(xch.feoutp) - v(xch.feoutn)
linearize diff

* The last sample repeats the first phase, so it is dropped to keep whole periods
let samples = length(diff) - 1
let wave = diff[0,samples - 1]
let phase = 2*pi*$tone_hz*(time[0,samples - 1] - time[0])
let first = 2*sqrt(mean(wave*sin(phase))^2 + mean(wave*cos(phase))^2)
let third = 2*sqrt(mean(wave*sin(3*phase))^2 + mean(wave*cos(3*phase))^2)
if first < 1e-3*$tone_amplitude
  echo "error: no fundamental at the front-end output"
else
  let gain_db = 20*log10(first/$tone_amplitude)
  let hd3_db = 20*log10(third/first)
end
let swing_high = vecmax(wave)
let swing_low = vecmin(wave)
