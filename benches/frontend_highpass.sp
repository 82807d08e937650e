frontend high-pass corner after trim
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
.param code=8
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
save xch.feoutp xch.feoutn
echo "corner_hz = $&best_corner"
echo "trim_code = $&best_code"

* GMIN TENFOLD CHECK
* The default gmin of 1e-12 S would be a 1 TOhm leak beside each element, so the corner is
* taken again with gmin ten times below the deck's value and must not move
option gmin=1e-16
ac dec 10 0.01 1e3
let gain = db(v(xch.feoutp) - v(xch.feoutn))
wrdata gain.txt gain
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
let gmin_shift_pct = 100*abs(corner/best_corner - 1)
echo "gmin_shift_pct = $&gmin_shift_pct"

* RESPONSE ABOVE 1 KHZ
* The trimmed sweep stops at 1 kHz, so a second sweep on to 100 kHz shows the low-pass corner in the
* datasheet's gain plot. It runs after the last figure is printed and changes none of them.
ac dec 10 1e3 1e5
let gain = db(v(xch.feoutp) - v(xch.feoutn))
wrdata gain_100k.txt gain
.endc
.end
