modulator SNDR with a -3 dBFS tone over 4,096 cycles
.include ../spice/modulator.spice
.include ../spice/integrator.spice
.include ../spice/integrator_ota.spice
.include ../spice/clock_phases.spice
.include ../spice/comparator.spice
.include ../spice/bias.spice

* Gear integration, because the trapezoidal rule rings from step to step on the switched
* capacitors at long steps and moves each sample by about 0.7 mV
.option method=gear klu chgtol=1e-13
* chgtol is the charge below which the truncation-error test stops scaling with the charge. At 1e-13 C
* (100 fF at 1 V) the step is no longer set by the fF-level charges of the logic nodes, whose edges
* the breakpoints and Newton's convergence already follow; the sampling and integrating capacitors
* settle within each half period, so their transferred charge does not depend on the step path.
.param amplitude=0.2832
.param frequency=1093.75
.param phase_deg=0
.param period=1.5625u
.param settle_cycles=8
.param cycles=4098
.param vcm=0.72
* The run ends a quarter period after the last rising edge, so the last 4,096 edges that the post
* takes are the last 4,096 of the model's run of `cycles` cycles from the release.
.csparam tstop={(settle_cycles+cycles+0.25)*period}

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
VRP refp 0 0.97
RRP refp vrefp 50
VRN refn 0 0.47
RRN refn vrefn 50

* CLOCK AND RESET
VCLK clk0 0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
RCLK clk0 clk 1k
VRST rst0 0 pwl(0 0 {settle_cycles*period} 0 {settle_cycles*period+1n} {vdd})
RRST rst0 rstn 1k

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

* INPUT
* 7 periods in 4,096 cycles, through 10 kohm and 4 pF a side as in the density bench.
* The phase is in degrees at time zero, so the difference at a rising CLK edge t is
* amplitude sin(2 pi frequency t + phase), as the model takes it.
VINP inp0 0 sin({vcm} {amplitude/2} {frequency} 0 0 {phase_deg})
VINN inn0 0 sin({vcm} {-amplitude/2} {frequency} 0 0 {phase_deg})
RINP inp0 inp 10k
RINN inn0 inn 10k
CINP inp 0 4p
CINN inn 0 4p

* DEVICES UNDER TEST
XBIAS vdd 0 ib_fe ib_cmfb ib_trim ib_int1 ib_int2 bias
XMOD vdd 0 inp inn clk rstn vrefp vrefn bs vcm ib_int1 ib_int2 modulator

* LOADS
XDEC bs 0 0 vdd vdd bsq sky130_fd_sc_hd__inv_1     $ input gate of the decimator
RFE vdd ib_fe 100k
RCM vdd ib_cmfb 100k
RTR vdd ib_trim 100k

.control
set num_threads=1
save v(clk) v(bs) v(xmod.strobe) v(xmod.xcmp.setb) v(xmod.xcmp.resetb)
tran 5n $&tstop 0 80n
wrdata bitstream.txt v(clk) v(bs)
wrdata decision.txt v(xmod.strobe) v(xmod.xcmp.setb) v(xmod.xcmp.resetb)
.endc
.end
