compression of a made-up front-end output along a rising ramp
.param upper=1.0 lower=1.5

* OUTPUT PAIR
* The differential output is L*tanh(x/L) of a ramp x from -0.8 to 0.8 V, with L upper above zero and
* lower below, so its incremental gain is 1 dB down at 0.3302*L
.subckt made_up
BX x 0 v = 0.8*(time - 4m)/1m
BD d 0 v = v(x) > 0 ? {upper}*tanh(v(x)/{upper}) : {lower}*tanh(v(x)/{lower})
BP feoutp 0 v = 0.72 + 0.5*v(d)
BN feoutn 0 v = 0.72 - 0.5*v(d)
.ends made_up
XCH made_up

.control
set num_threads=1
tran 1u 5m 3m 1u
set swing_high = 0.2
set swing_low = -0.2
.include ../../benches/compression.inc
echo "limit_high = $&limit_high"
echo "limit_low = $&limit_low"
echo "headroom_mv = $&headroom_mv"
.endc
.end
