* TRIM SEARCH
* The corner moves monotonically with the code, so codes 7 and 8 give the direction and a binary search
* of the half beyond them finds the two neighbouring codes around 1.6 Hz in five or six sweeps, and the
* nearer of the two is kept. The end codes are swept only when the search reaches them, because the
* elements are nearly off at one end and the front end loses its bias there.
* A sweep whose gain at 1 kHz is more than 3 dB from 40 dB did not solve properly (Sparse 1.3 has given a
* flat 34 dB response at one code), and then every code is swept and the failed ones are passed over.
* Each reset clears the deck's save list, so saves for later analyses go after this search
let low = 7
let high = 8
let low_side = 0
let low_corner = 0
let high_corner = 0
let low_known = 1
let high_known = 1
let failed_sweeps = 0
let stage = 0
let index = 7
let best_code = 0
let best_corner = 0
let best_error = 1e9
while stage < 9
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
  let side = 1
  if corner < 1.6
    let side = -1
  end
  let solved = 1
  if abs(gain[points - 1] - 40) > 3
    let solved = 0
    let failed_sweeps = failed_sweeps + 1
    let top = gain[points - 1]
    echo "trim search: code $&index gives $&top dB at 1 kHz, a failed solve"
  end

  * codes 7 and 8, then the half beyond them that holds 1.6 Hz
  if stage = 0
    let low_corner = corner
    let low_side = side
    let stage = 1
    let index = 8
  else
    if stage = 1
      let high_corner = corner
      let stage = 3
      if side = low_side
        let stage = 2
        let beyond = 0
        if high_corner > low_corner
          if side < 0
            let beyond = 1
          end
        else
          if side > 0
            let beyond = 1
          end
        end
        if beyond = 1
          let low = 8
          let low_corner = high_corner
          let high = 15
          let high_known = 0
        else
          let high = 7
          let high_corner = low_corner
          let low = 0
          let low_known = 0
          let low_side = -side
        end
      end
    else
      if stage = 2
        if side = low_side
          let low = index
          let low_corner = corner
          let low_known = 1
        else
          let high = index
          let high_corner = corner
          let high_known = 1
        end
      else
        if stage = 4
          if index = low
            let low_corner = corner
          else
            let high_corner = corner
          end
          let stage = 3
        end
      end
    end
  end

  * next code of the binary search, or an end code it has reached
  if stage = 2
    let index = floor((low + high)/2)
    if high - low < 2
      let stage = 3
      if low_known = 0
        let index = low
        let low_known = 1
        let stage = 4
      end
      if high_known = 0
        let index = high
        let high_known = 1
        let stage = 4
      end
    end
  end

  * nearer code of the pair
  if stage = 3
    let best_code = low
    let best_corner = low_corner
    if abs(log10(high_corner/1.6)) < abs(log10(low_corner/1.6))
      let best_code = high
      let best_corner = high_corner
    end
    let stage = 9
    if failed_sweeps > 0
      let stage = 6
      let index = -1
    end
  end

  * every code, after a failed solve
  if stage = 6
    if index >= 0
      let error = abs(log10(corner/1.6))
      if solved = 0
        let error = error + 1e6
      end
      if error < best_error
        let best_error = error
        let best_code = index
        let best_corner = corner
      end
    end
    let index = index + 1
    if index > 15
      let stage = 9
    end
  end
  destroy all
end
if failed_sweeps > 0
  echo "trim search: $&failed_sweeps sweeps failed to solve, every code swept"
end
alterparam code = $&best_code
reset
