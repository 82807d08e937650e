harmonics of a made-up front-end output with a known third harmonic
.param first=0.4 third=4m second=0 shift=0

* OUTPUT PAIR
* The differential output is first*sin + second*sin(2x) + third*sin(3x + shift) around 0.72 V
.subckt made_up
BP feoutp 0 v = 0.72 + 0.5*({first}*sin(6283.185307*time) + {second}*sin(12566.37061*time) + {third}*sin(18849.55592*time + {shift}))
BN feoutn 0 v = 0.72 - 0.5*({first}*sin(6283.185307*time) + {second}*sin(12566.37061*time) + {third}*sin(18849.55592*time + {shift}))
.ends made_up
XCH made_up

.control
set num_threads=1
tran 1u 3m 1m 1u
set tone_hz = 1000
set tone_amplitude = 0.004
.include ../../benches/harmonics.inc
echo "gain_db = $&gain_db"
echo "hd3_db = $&hd3_db"
echo "swing_high = $&swing_high"
echo "swing_low = $&swing_low"
.endc
.end
