* TRIM SEARCH
* Each reset clears the deck's save list, so saves for later analyses go after this search
let best_code = 0
let best_error = 1e9
let best_corner = 0
let index = 0
while index < 16
  alterparam code = $&index
  reset
  ac dec 10 0.01 1e3
  let gain = db(v(xch.feoutp) - v(xch.feoutn))
  let points = length(gain)
  let drop = gain - gain[points - 1]
  let hertz = real(frequency)
  let corner = hertz[0]
  let k = points - 1
  while k > 0
    if drop[k - 1] < -3
      let x = (-3 - drop[k - 1])/(drop[k] - drop[k - 1])
      let corner = hertz[k - 1]*(hertz[k]/hertz[k - 1])^x
      let k = 0
    else
      let k = k - 1
    end
  end
  let error = abs(log10(corner/1.6))
  if error < best_error
    let best_error = error
    let best_code = index
    let best_corner = corner
  end
  let index = index + 1
  destroy all
end
alterparam code = $&best_code
reset
