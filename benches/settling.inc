* REFERENCE SETTLING
* Counts from the supply reaching 1% of its final value to the reference staying within 1% of its own,
* and keeps the longest time and the lowest current in worst_time_us and worst_iref_ua
let final = iref[length(iref) - 1]
let supply_final = supply[length(supply) - 1]
if abs(supply_final) < 0.5
  echo "error: the supply never came up"
else
  let supply_good = vecmin(time + 1e3*(supply lt 0.99*supply_final))

  * A reference that never started counts as zero current, unsettled to the end of the run
  if abs(final) < 1e-12
    let run_time_us = 1e6*(vecmax(time) - supply_good)
    let run_iref_ua = 0
  else
    let error = abs(iref - final)/abs(final)
    let last_outside = vecmax(time*(error gt 0.01))
    let run_time_us = 1e6*max(last_outside - supply_good, 0)
    let run_iref_ua = 1e6*final
  end
  echo "run: time_us = $&run_time_us iref_ua = $&run_iref_ua"
  if run_time_us > $worst_time_us
    set worst_time_us = $&run_time_us
  end
  if run_iref_ua < $worst_iref_ua
    set worst_iref_ua = $&run_iref_ua
  end
end
