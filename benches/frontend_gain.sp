frontend midband gain at full-scale input
.include ../spice/channel.spice
.include ../spice/bias.spice
.include ../spice/trim_dac.spice
.include ../spice/frontend.spice
.include ../spice/frontend_ota.spice
.include ../spice/frontend_cmfb.spice
.include ../spice/pseudo_resistor.spice
.include ../spice/modulator.spice
.include ../spice/integrator.spice
.include ../spice/integrator_ota.spice
.include ../spice/clock_phases.spice
.include ../spice/comparator.spice
.param code=8 tone=1 ramp=0
.option gmin=1e-15

* SUPPLY AND REFERENCES
VDD vdd 0 {vdd}
VREFP refp 0 0.97
RREFP refp vrefp 50
VREFN refn 0 0.47
RREFN refn vrefn 50

* CLOCK STOPPED IN P1
* CLK low is the sampling phase, so the front end drives integrator 1's sampling capacitors, its load in use
VCLK clkd 0 0
RCLK clkd clk 1k
VRSTN rstnd 0 {vdd}
RRSTN rstnd rstn 1k

* TRIM CODE
VT3 t3d 0 {vdd*floor(code/8)}
VT2 t2d 0 {vdd*(floor(code/4)-2*floor(code/8))}
VT1 t1d 0 {vdd*(floor(code/2)-2*floor(code/4))}
VT0 t0d 0 {vdd*(code-2*floor(code/2))}
RT3 t3d trim3 1k
RT2 t2d trim2 1k
RT1 t1d trim1 1k
RT0 t0d trim0 1k

* ELECTRODES
* A 1 kHz tone at full scale, or in place of it a 500 Hz triangle at three times full scale, which
* compresses the output at every corner and supply
VSIGP tonep 0 dc 0 ac 0.5 sin(0 {2m*tone} 1k)
VSIGN tonen 0 dc 0 ac 0.5 180 sin(0 {-2m*tone} 1k)
VRAMPP sigp tonep pwl(0 0 0.5m {6m*ramp} 1.5m {-6m*ramp} 2.5m {6m*ramp})
VRAMPN sign tonen pwl(0 0 0.5m {-6m*ramp} 1.5m {6m*ramp} 2.5m {-6m*ramp})
RSP sigp ep 10k
RSN sign en 10k
CEP ep inp 1n
CEN en inn 1n
REP ep inp 100meg
REN en inn 100meg

* CHANNEL
XCH vdd 0 inp inn clk rstn vrefp vrefn trim3 trim2 trim1 trim0 bs channel

.control
set num_threads=1

.include trim_search.inc
save xch.feoutp xch.feoutn

* FULL-SCALE TONE, TWO WHOLE PERIODS
tran 1u 3m 1m 1u
set tone_hz = 1000
set tone_amplitude = 0.004
.include harmonics.inc
set gain = $&gain_db
set hd3 = $&hd3_db
set swing_high = $&swing_high
set swing_low = $&swing_low

* OVERDRIVEN RAMP
alterparam tone = 0
alterparam ramp = 1
reset
save xch.feoutp xch.feoutn
tran 1u 2.5m 1.5m 1u
.include compression.inc
echo "gain_db = $gain"
echo "hd3_db = $hd3"
echo "headroom_mv = $&headroom_mv"
.endc
.end
