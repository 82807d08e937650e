channel SNDR with a -3 dBFS tone at the electrodes over 4,096 cycles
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
.param search=1
.param period=1.5625u
.param reset_cycles=8
.param cycles=4106
.option gmin=1e-15
* Gear integration, because the trapezoidal rule rings from step to step on the switched
* capacitors at long steps and moves each sample by about 0.7 mV
.option method=gear klu chgtol=1e-13
* chgtol is the charge below which the truncation-error test stops scaling with the charge. At 1e-13 C
* (100 fF at 1 V) the step is no longer set by the fF-level charges of the logic nodes, whose edges
* the breakpoints and Newton's convergence already follow; the sampling and integrating capacitors
* settle within each half period, so their transferred charge does not depend on the step path.
.csparam tstop={(cycles+0.75)*period}

* SUPPLIES AND REFERENCES
VDD vdd 0 {vdd}
VDDD vddd 0 {vdd}
VREFP refp 0 0.97
RREFP refp vrefp 50
VREFN refn 0 0.47
RREFN refn vrefn 50

* CLOCK AND RESET
VCLK clkd 0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
RCLK clkd clk 1k
* RSTN stays high through the trim search, since reset puts the pseudo-resistors on
VRSTN rstnd 0 pwl(0 {search*vdd} {reset_cycles*period} {search*vdd} {reset_cycles*period+1n} {vdd})
RRSTN rstnd rstn 1k

* STROBE BREAKPOINTS
* Breakpoints in the first nanoseconds of every strobe keep the step short while the latch regenerates.
* With the 80 ns step alone the implicit integration damps the regeneration of a small imbalance and
* holds the latch balanced through the whole strobe, which no real latch does.
* A second set at the rising CLK edge keeps the step short while the strobe falls and the comparator
* precharges, because a 0.42 ns step across those events once flipped the SR latch.
* ngspice restarts the step after a breakpoint at a tenth of the gap to the next one and at most doubles
* it from there; with breakpoints 0.5 ns apart the steps stay at 0.22 ns or less in those windows.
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
* 2.832 mV differential at 1,093.75 Hz, 7 periods in 4,096 cycles
VSIGP sigp 0 dc 0 ac 0.5 sin(0 1.416m 1093.75)
VSIGN sign 0 dc 0 ac 0.5 180 sin(0 -1.416m 1093.75)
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

* CONVERSION
alterparam search = 0
reset
save v(clk) v(bs) v(xch.xmod.strobe) v(xch.xmod.xcmp.setb) v(xch.xmod.xcmp.resetb)
tran 5n $&tstop 0 80n
wrdata bitstream.txt v(clk) v(bs)
wrdata decision.txt v(xch.xmod.strobe) v(xch.xmod.xcmp.setb) v(xch.xmod.xcmp.resetb)
.endc
.end
