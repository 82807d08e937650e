* INPUT NOISE FIGURES
* Reads the plots noise1 and noise2 of one run from 10 Hz to 5 kHz, with supply_ua and celsius set
setplot noise1
let hertz = real(frequency)
let density = real(inoise_spectrum)
let points = length(hertz)
foreach target 10 100 1k
  if $target < hertz[0] - 1e-9
    echo "error: the noise sweep starts above $target Hz"
  end
  if $target > hertz[points - 1] + 1e-9
    echo "error: the noise sweep stops below $target Hz"
  end
  let k = 1
  while k < points - 1
    if hertz[k] >= $target
      break
    end
    let k = k + 1
  end
  let x = log(hertz[k]/$target)/log(hertz[k]/hertz[k - 1])
  let value = density[k]*(density[k - 1]/density[k])^x
  let value = 1e9*value
  set density_$target = $&value
end
setplot noise2
let vin_uvrms = 1e6*inoise_total
let kelvin = $celsius + 273.15
let thermal = 1.380649e-23*kelvin
let ut = thermal/1.602176634e-19
let band = 5000 - 10
let nef = 1e-6*vin_uvrms*sqrt(2*$supply_ua*1e-6/(pi*ut*4*thermal*band))
set vin_uvrms = $&vin_uvrms
set nef = $&nef
