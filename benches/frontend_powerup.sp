frontend input settling after power-up and reset release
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
.param code=8 search=1
.option gmin=1e-15

* SUPPLY AND REFERENCES
* The supply is up and RSTN high through the trim search, so that its sweeps see the trimmed elements
VDD vdd 0 pwl(0 {search*vdd} 100u {vdd})
VREFP refp 0 0.97
RREFP refp vrefp 50
VREFN refn 0 0.47
RREFN refn vrefn 50

* CLOCK STOPPED IN P1
* CLK low is the sampling phase, so the front end drives integrator 1's sampling capacitors, its load in use
VCLK clkd 0 0
RCLK clkd clk 1k
VRSTN rstnd 0 pwl(0 {search*vdd} 1m {search*vdd} 1.001m {vdd})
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
VSIGP sigp 0 dc 0 ac 0.5
VSIGN sign 0 dc 0 ac 0.5 180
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
alterparam search = 0
reset
save xch.xfe.gp xch.xfe.gn xch.feoutp xch.feoutn xch.xtrim.g xch.vres

* SUPPLY RAMP FROM ZERO, RESET FOR THE FIRST MILLISECOND
tran 5u 15m 0 5u uic
let common = (v(xch.xfe.gp) + v(xch.xfe.gn))/2
let diff = v(xch.feoutp) - v(xch.feoutn)
let replica = v(xch.xtrim.g)
let vres = v(xch.vres)
linearize common diff replica vres
let points = length(time)
let final = common[points - 1]
let outside = abs(common - final) gt 5m
* Counted from the end of the 100 us supply ramp, and zero if the inputs settle during the ramp
let settle_ms = 1000*max(vecmax(time*outside) - 100u, 0)
let offset_mv = 1000*diff[points - 1]
echo "settle_ms = $&settle_ms"
echo "offset_mv = $&offset_mv"

* TRIM REPLICA AND VRES
let ramp_end = 100u
let release = 1m
.include release.inc
.endc
.end
