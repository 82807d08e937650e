* INCREMENTAL GAIN ALONG A RISING RAMP
* The ramp must drive the differential output past its range, and swing_high and swing_low must hold the
* full-scale peaks. The output counts as compressed where the slope over 10 us has fallen 1 dB below its
* value within 50 mV of zero, and headroom_mv is the smaller margin a side from the peaks to that level.
let ramp = v(xch.feoutp) - v(xch.feoutn)
linearize ramp
let step = time[1] - time[0]
let span = 10
let points = length(ramp)
let upper = ramp[span,points - 1]
let lower = ramp[0,points - 1 - span]
let slope = (upper - lower)/(span*step)
let middle = (upper + lower)/2
let centre = abs(middle) lt 0.05
if mean(centre) eq 0
  echo "error: the ramp does not cross zero"
else
  let reference = mean(slope*centre)/mean(centre)
  let compressed = slope lt reference*10^(-1/20)
  let above = compressed*(middle gt 0)
  let below = compressed*(middle lt 0)
  if mean(above)*mean(below) eq 0
    echo "error: the output did not compress within the ramp"
  else
    let limit_high = vecmin(middle*above + 10*(1 - above))
    let limit_low = vecmax(middle*below - 10*(1 - below))
    let headroom_mv = 1000*min(limit_high - $swing_high, $swing_low - limit_low)/2
  end
end
