* RELEASE FROM RESET
* Reads the vectors replica (the trim replica's gate) and vres, and the times ramp_end and release.
* The replica must settle before the release, or the servo is handed a wrong target and drives VRES to a
* rail. The release kicks the replica gate through the servo's input device, so its settling counts only
* times before the release. VRES slews down from its reset level first, so its spread is read from
* 100 us after the release to the end of the run. An early release is not an error of the run, so a
* replica still moving at the release leaves its figure out, which fails any row on it
let replica_final = replica[length(replica) - 1]
let late = time gt (release + 100u)
if abs(replica_final) < 50m
  echo "error: the replica gate never came up"
else
  let before = time lt release
  let outside = (abs(replica - replica_final) gt 5m)*before
  if vecmax(time*outside) >= vecmax(time*before)
    echo "replica gate not settled by the release, so replica_settle_us is left out"
  else
    let replica_settle_us = 1e6*max(vecmax(time*outside) - ramp_end, 0)
    echo "replica_settle_us = $&replica_settle_us"
  end
end
if mean(late)*length(late) < 2
  echo "error: the run ends within 100 us of the release"
else
  let vres_spread_mv = 1000*(vecmax(vres - 10*(1 - late)) - vecmin(vres + 10*(1 - late)))
  echo "vres_spread_mv = $&vres_spread_mv"
end
