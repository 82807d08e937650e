frontend differential and common-mode loop phase margin after trim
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

* LOOP PROBES
IPG 0 xch.xfe.gp dc 0 ac 0
ING 0 xch.xfe.gn dc 0 ac 0
IPO 0 xch.feoutp dc 0 ac 0
INO 0 xch.feoutn dc 0 ac 0
ICT 0 xch.xfe.vctrl dc 0 ac 0

.control
set num_threads=1

.include trim_search.inc
save xch.feoutp xch.feoutn xch.xfe.gp xch.xfe.gn xch.xfe.vctrl

* DIFFERENTIAL LOOP, GATE AND OUTPUT PORTS
alter IPG acmag=0.5
alter ING acmag=0.5
alter ING acphase=180
ac dec 20 100 100meg
set gate_run = $curplot
let zgg = (v(xch.xfe.gp) - v(xch.xfe.gn))
let zxg = (v(xch.feoutn) - v(xch.feoutp))
alter IPG acmag=0
alter ING acmag=0
alter INO acmag=0.5
alter IPO acmag=0.5
alter IPO acphase=180
ac dec 20 100 100meg
let zgx = (v(xch.xfe.gp) - v(xch.xfe.gn))
let zxx = (v(xch.feoutn) - v(xch.feoutp))
set output_run = $curplot
let loop_dm = zgx*({$gate_run}.zxg - zgx)/(zgx*zgx - zxx*{$gate_run}.zgg)

* COMMON-MODE LOOP, LOAD GATE AND OUTPUT PORTS
alter INO acmag=0
alter IPO acmag=0
alter IPO acphase=0
alter ICT acmag=1
ac dec 20 100 100meg
set gate_run = $curplot
let zgg = v(xch.xfe.vctrl)
let zxg = (v(xch.feoutp) + v(xch.feoutn))/2
alter ICT acmag=0
alter IPO acmag=0.5
alter INO acmag=0.5
ac dec 20 100 100meg
let zgx = v(xch.xfe.vctrl)
let zxx = (v(xch.feoutp) + v(xch.feoutn))/2
let loop_cm = -{$gate_run}.zxg*zgx/(zxx*{$gate_run}.zgg)
let loop_dm = {$output_run}.loop_dm

* PHASE AT UNITY LOOP GAIN
let hertz = real(frequency)
let points = length(hertz)
foreach name dm cm
  let magnitude = mag(loop_$name)
  let phase = unwrap(ph(loop_$name))*180/pi
  let margin = 0
  let k = 1
  while k < points
    if magnitude[k] < 1
      if magnitude[k - 1] >= 1
        let x = log(magnitude[k - 1])/(log(magnitude[k - 1]) - log(magnitude[k]))
        let crossing = phase[k - 1] + x*(phase[k] - phase[k - 1])
        let margin = 180 + crossing - 360*floor((180 + crossing)/360)
        let k = points
      end
    end
    let k = k + 1
  end
  let pm_$name = margin
end
echo "pm_dm_deg = $&pm_dm"
echo "pm_cm_deg = $&pm_cm"
.endc
.end
