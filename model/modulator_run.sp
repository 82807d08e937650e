modulator as wired, driven from reset for the model
* Lines in @NAME@ are written by model/transistor.py: the kit header and cell netlist of the corner,
* the modulator level, the input sources and the run length

@HEADER@
@NETLIST@
.include @ROOT@/spice/modulator.spice
@KIT_CELLS@

* Gear integration and chgtol as in the density bench, so that both benches step the circuit alike
.option method=gear klu chgtol=1e-13
.param period=1.5625u
.param settle_cycles=8
.param vcm=0.72
.csparam tstop={(settle_cycles+@CYCLES@+0.75)*period}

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
* The same breakpoints as the density bench, in the first nanoseconds of every strobe and at the rising edge
VBRK brk 0 pwl(0 0 0.5n 1 1.0n 0 1.5n 1 2.0n 0 3.0n 1 4.0n 0 6.0n 1 {period/2} 0 {period/2+0.5e-9} 1
+ {period/2+1.0e-9} 0 {period/2+1.5e-9} 1 {period/2+2e-9} 0 {period/2+3e-9} 1 {period} 0) r=0 td={period}
RBRK brk 0 1meg

* INPUT
* Each pin through 10 kohm with 4 pF, as in the density bench
VINP inp0 0 @INPUT_P@
VINN inn0 0 @INPUT_N@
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
save v(clk) v(bs) v(inp) v(inn) v(xmod.y1p) v(xmod.y1n) v(xmod.y2p) v(xmod.y2n)
tran 5n $&tstop 0 80n
wrdata states.txt v(clk) v(bs) v(inp) v(inn) v(xmod.y1p) v(xmod.y1n) v(xmod.y2p) v(xmod.y2n)
.endc
.end
