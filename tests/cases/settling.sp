settling of a made-up reference over three supply runs
.param run=0 first=20u second=50u third=30u current1=1u current2=0.5u current3=0.8u

* SUPPLY AND REFERENCE
* The supply ramps to 1.8 V in 10 us and is within 1% at 9.9 us. The reference steps to its current at
* the run's own time, so the settling time is that time plus 0.1 us less 9.9 us.
.param settle={run == 0 ? first : (run == 1 ? second : third)}
.param level={run == 0 ? current1 : (run == 1 ? current2 : current3)}
VS supply_node 0 pwl(0 0 10u 1.8)
RS supply_node 0 1k
IR 0 reference pwl(0 0 {settle} 0 {settle + 0.1u} {level})
RR reference 0 1

.control
set num_threads=1
set worst_time_us = -1
set worst_iref_ua = 1e9
foreach index 0 1 2
  alterparam run = $index
  reset
  tran 0.1u 200u 0 0.1u
  let supply = v(supply_node)
  let iref = v(reference)
  .include ../../benches/settling.inc
end
echo "time_us = $worst_time_us"
echo "iref_ua = $worst_iref_ua"
.endc
.end
