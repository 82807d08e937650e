bias start-up on a supply step, a 100 us ramp and a 10 ms ramp
.include ../spice/bias.spice

.param ramp=100u

* SUPPLY RAMP
VSUP supply 0 PWL(0 0 {ramp} {vdd})
RSUP supply vdd 10

* DEVICE UNDER TEST
XBIAS vdd 0 ib_fe ib_cmfb ib_trim ib_int1 ib_int2 bias

* RECEIVING MIRRORS
VMFE vdd sfe 0
VMCMFB vdd scmfb 0
VMTRIM vdd strim 0
VMINT1 vdd sint1 0
VMINT2 vdd sint2 0
XLFE ib_fe ib_fe sfe vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLCMFB ib_cmfb ib_cmfb scmfb vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLTRIM ib_trim ib_trim strim vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLINT1 ib_int1 ib_int1 sint1 vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLINT2 ib_int2 ib_int2 sint2 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
set worst_time_us = -1
set worst_iref_ua = 1e9

* STEP, 100 US RAMP, 10 MS RAMP
foreach edge 1u 100u 10m
  alterparam ramp = $edge
  reset
  save vdd i(VSUP) i(VMFE) i(VMCMFB) i(VMTRIM) i(VMINT1) i(VMINT2) @m.xbias.xm1.msky130_fd_pr__nfet_01v8[id] @m.xbias.xs6.msky130_fd_pr__nfet_01v8[id]
  let stop = $edge + 300u
  tran 0.1u $&stop 0 1u
  let supply = v(vdd)
  let iref = @m.xbias.xm1.msky130_fd_pr__nfet_01v8[id]
  .include settling.inc
end
echo "time_us = $worst_time_us"
echo "iref_ua = $worst_iref_ua"

* CURRENTS AT THE END OF THE SLOW RAMP
let start_v = vecmin(supply + 10*(iref lt 0.5*final))
echo "start_v = $&start_v"
let last = length(iref) - 1
let supply_total = -i(VSUP)
let fe = i(VMFE)
let cmfb = i(VMCMFB)
let trim = i(VMTRIM)
let int1 = i(VMINT1)
let int2 = i(VMINT2)
let leak = @m.xbias.xs6.msky130_fd_pr__nfet_01v8[id]
let ib_fe_ua = fe[last]*1e6
let ib_cmfb_ua = cmfb[last]*1e6
let ib_trim_ua = trim[last]*1e6
let ib_int1_ua = int1[last]*1e6
let ib_int2_ua = int2[last]*1e6
let own_ua = supply_total[last]*1e6 - ib_fe_ua - ib_cmfb_ua - ib_trim_ua - ib_int1_ua - ib_int2_ua
let startup_na = leak[last]*1e9
echo "own_ua = $&own_ua"
echo "startup_na = $&startup_na"
echo "ib_fe_ua = $&ib_fe_ua"
echo "ib_cmfb_ua = $&ib_cmfb_ua"
echo "ib_trim_ua = $&ib_trim_ua"
echo "ib_int1_ua = $&ib_int1_ua"
echo "ib_int2_ua = $&ib_int2_ua"
.endc
.end
