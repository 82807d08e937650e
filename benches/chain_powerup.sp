channel power-up with the clock running, RSTN released a set time after the supply ramp starts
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
.param period=1.5625u
.param ramp=100u
.param hold=1m
.param cycled=0
.param up_time=1.2m
.param off_time=90u
.param ramp_again=10u
.param record=192
.option gmin=1e-15
.option method=gear klu chgtol=1e-13

* POWER SEQUENCE
* With cycled=1 the supply is up for up_time, off for off_time and ramps again in ramp_again, and
* hold is counted from the start of that second ramp. RSTN stays low from the start until the release.
.param last_start={cycled*(up_time + 1u + off_time)}
.param last_ramp={cycled*ramp_again + (1 - cycled)*ramp}
.param release={last_start + hold}
.param stop={release + 30u + record*period + 0.75*period}
.param down={cycled*up_time + (1 - cycled)*(stop + 10u)}
.csparam ramp_end={last_start + last_ramp}
.csparam release={release}
.csparam tstop={stop}
.csparam period={period}

* SUPPLIES AND REFERENCES
* The supply is up and RSTN high through the trim search, so that its sweeps see the trimmed elements
VSUP supply 0 pwl(0 {search*vdd} {ramp} {vdd} {down} {vdd} {down + 1u} {search*vdd}
+ {down + 1u + off_time} {search*vdd} {down + 1u + off_time + cycled*ramp_again + (1 - cycled)*1u} {vdd})
RSUP supply vdd 10
VDDD vddd 0 {vdd}
VREFP refp 0 0.97
RREFP refp vrefp 50
VREFN refn 0 0.47
RREFN refn vrefn 50

* CLOCK AND RESET
* The host's clock and RSTN come from its own supply and run through the whole sequence
VCLK clkd 0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
RCLK clkd clk 1k
VRSTN rstnd 0 pwl(0 {search*vdd} {last_start + hold} {search*vdd} {last_start + hold + 1n} {vdd})
RRSTN rstnd rstn 1k

* STROBE BREAKPOINTS
* As in the chain bench: short steps while the latch regenerates and around the rising CLK edge
VBRK brk 0 pwl(0 0 0.5n 1 1.0n 0 1.5n 1 2.0n 0 3.0n 1 4.0n 0 6.0n 1 {period/2} 0 {period/2+0.5e-9} 1
+ {period/2+1.0e-9} 0 {period/2+1.5e-9} 1 {period/2+2e-9} 0 {period/2+3e-9} 1 {period} 0) r=0 td={period}
RBRK brk 0 1meg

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
* No signal, so the bitstream's mean after the release is the channel's own offset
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

* DECIMATOR INPUT
XDEC clk bs 0 0 vddd vddd bsq sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1

.include trim_search.inc
echo "trim_code = $&best_code"

* POWER SEQUENCE
alterparam search = 0
reset
save v(clk) v(bs) v(vdd) v(xch.xtrim.g) v(xch.vres) v(xch.feoutp) v(xch.feoutn)
tran 5n $&tstop 0 80n
let replica = v(xch.xtrim.g)
let vres = v(xch.vres)
let output = v(xch.feoutp) - v(xch.feoutn)
let last = length(time) - 1
let vres_final = vres[last]

* REPLICA GATE AND VRES
.include release.inc

* The replica's level at the release against the end of the run, and its drift over the last 100 us,
* which shows whether the end level is final
let drift_start = tstop - 100u
meas tran replica_at_release find v(xch.xtrim.g) at=$&release
meas tran replica_before_end find v(xch.xtrim.g) at=$&drift_start
let replica_release_mv = 1000*(replica_at_release - replica_final)
let replica_final_v = replica_final
let replica_drift_mv = 1000*(replica_final - replica_before_end)
echo "replica_release_mv = $&replica_release_mv"
echo "replica_final_v = $&replica_final_v"
echo "replica_drift_mv = $&replica_drift_mv"
let vres_final_mv = 1000*vres_final
let vres_low_mv = 1000*vecmin(vres + 10*(1 - late))
echo "vres_final_mv = $&vres_final_mv"
echo "vres_low_mv = $&vres_low_mv"

* FRONT-END OUTPUT OFFSET
* Averaged over 16 whole clock periods, since each sampling edge kicks the outputs
let early_start = release + 30u
let early_stop = early_start + 16*period
let end_start = tstop - 16.75*period
let end_stop = tstop - 0.75*period
meas tran outp_early avg v(xch.feoutp) from=$&early_start to=$&early_stop
meas tran outn_early avg v(xch.feoutn) from=$&early_start to=$&early_stop
meas tran outp_end avg v(xch.feoutp) from=$&end_start to=$&end_stop
meas tran outn_end avg v(xch.feoutn) from=$&end_start to=$&end_stop
let fe_offset_release_mv = 1000*(outp_early - outn_early)
let fe_offset_end_mv = 1000*(outp_end - outn_end)
echo "fe_offset_release_mv = $&fe_offset_release_mv"
echo "fe_offset_end_mv = $&fe_offset_end_mv"

wrdata bitstream.txt v(clk) v(bs)
wrdata powerup.txt v(vdd) replica vres output
.endc
.end
