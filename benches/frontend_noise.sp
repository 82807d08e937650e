frontend input-referred noise after trim, a .noise estimate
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
RSP sigp ep 10k noisy=0
RSN sign en 10k noisy=0
CEP ep inp 1n
CEN en inn 1n
REP ep inp 100meg noisy=0
REN en inn 100meg noisy=0

* CHANNEL
XCH vdd 0 inp inn clk rstn vrefp vrefn trim3 trim2 trim1 trim0 bs channel

* FRONT-END SUPPLY CURRENT
* A second set of the channel's blocks is wired as in channel.spice, except that its front end runs from
* its own bench supply, so the front end's current is read at its own supply pin
VDDFE vddfe 0 {vdd}
VREFP2 refp2 0 0.97
RREFP2 refp2 vrefp2 50
VREFN2 refn2 0 0.47
RREFN2 refn2 vrefn2 50
RSP2 0 ep2 10k noisy=0
RSN2 0 en2 10k noisy=0
CEP2 ep2 inp2 1n
CEN2 en2 inn2 1n
REP2 ep2 inp2 100meg noisy=0
REN2 en2 inn2 100meg noisy=0
XBIAS2 vdd 0 ibfe2 ibcmfb2 ibtrim2 ibint12 ibint22 bias
XTRIM2 vdd 0 trim3 trim2 trim1 trim0 rstn vcm2 vres2 ibtrim2 trim_dac
XFE2 vddfe 0 inp2 inn2 outp2 outn2 vcm2 vres2 ibfe2 ibcmfb2 frontend
XMOD2 vdd 0 outp2 outn2 clk rstn vrefp2 vrefn2 bs2 vcm2 ibint12 ibint22 modulator
CWFEP2 outp2 0 20f
CWFEN2 outn2 0 20f
CWVCM2 vcm2 0 30f

* THERMOMETER
BTEMP celsius 0 v = temper

.control
set num_threads=1

.include trim_search.inc

* CURRENT AND TEMPERATURE
op
let current = -1e6*i(VDDFE)
set supply_ua = $&current
let degrees = v(celsius)
set celsius = $&degrees

* INPUT NOISE
* The noise run must have no save list, or ngspice keeps none of its vectors.
* The sweep starts at 5 kHz over 10^2.7 so that its last point falls on 5 kHz. The 0.024 Hz it takes
* below 10 Hz adds less than 0.1 %.
noise v(xch.feoutp, xch.feoutn) VSIGP dec 20 9.976312 5.0001k 1
wrdata input_noise.txt noise1.inoise_spectrum
.include noise_figures.inc
echo "vin_uvrms = $vin_uvrms"
echo "vin_density_10_nv = $density_10"
echo "vin_density_100_nv = $density_100"
echo "vin_density_1k_nv = $density_1k"
echo "fe_idd_ua = $supply_ua"
echo "nef = $nef"
.endc
.end
