frontend input common-mode drift under a sustained full-scale tone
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
.param code=8 amp=1 phase=180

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
VSIGP sigp 0 dc 0 ac 0.5 sin(0 {2m*amp} 1k)
VSIGN sign 0 dc 0 ac 0.5 {phase} sin(0 {-2m*amp} 1k)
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

let tau_cm_s = 0
let tone_early = 0
let tone_late = 0
let quiet_early = 0
let quiet_late = 0

.include trim_search.inc

* COMMON-MODE TIME CONSTANT
* Both electrodes are driven in phase, and the input common mode's high-pass corner gives the time
* constant with which it follows the output common mode through the elements
alterparam phase = 0
reset
save xch.xfe.gp xch.xfe.gn
ac dec 20 1m 10
let common = mag(v(xch.xfe.gp) + v(xch.xfe.gn))
let points = length(common)
let drop = db(common/common[points - 1])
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
let tau_cm_s = 1/(2*pi*corner)
destroy all
alterparam phase = 180

* SUSTAINED FULL-SCALE TONE
* The common mode settles over about ten seconds, far beyond an affordable run
* A tone run and a run without tone start from the same operating point, and their difference is the
* shift the tone causes, free of start-up settling
* After five differential high-pass time constants the difference is a single exponential with
* tau_cm_s, and its final value is the late level plus tau_cm_s times the slope between an early
* and a late 100 ms window
let tau_hp = 1/(2*pi*best_corner)
let early = 5*tau_hp
let stop = early + 0.5
let window = 5000
let first = floor(early/20u)
let last = floor(stop/20u)

* TOLERANCES
* The shift builds up from femtoamperes averaged over thousands of cycles, and the default
* tolerances leave errors of several millivolts a second in it. They are tightened only here,
* because the trim search's operating points do not converge with them at ss_cold.
option reltol=1e-4 abstol=1e-15
tran 20u $&stop 0 20u
let common = (v(xch.xfe.gp) + v(xch.xfe.gn))/2
linearize common
let tone_early = mean(common[first,first + window])
let tone_late = mean(common[last - window,last])
destroy all
alterparam amp = 0
reset
save xch.xfe.gp xch.xfe.gn
option reltol=1e-4 abstol=1e-15
tran 20u $&stop 0 200u
let common = (v(xch.xfe.gp) + v(xch.xfe.gn))/2
linearize common
let quiet_early = mean(common[first,first + window])
let quiet_late = mean(common[last - window,last])

* FINAL SHIFT
let level = tone_late - quiet_late
let slope = (level - (tone_early - quiet_early))/(stop - early - 0.1)
let drift_mv = 1000*(level + tau_cm_s*slope)
echo "tau_cm_s = $&tau_cm_s"
echo "drift_mv = $&drift_mv"
.endc
.end
