.subckt frontend_ota VDD VSS INP INN OUTP OUTN VCTRL IBIAS

* BIAS
XMB0 IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4     $ 1 uA in 0.25 uA units
XMB1 NB IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
XMB2 VBNC IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
XMN0 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1 VBPC NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNR1 VBNC VBNC NR1 VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58       $ four load units in series, twice the load density
XMNR2 NR1 VBNC NR2 VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMNR3 NR2 VBNC NR3 VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMNR4 NR3 VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58

* CASCODE SHIFT
XMLS VBPC VBPC VS VS sky130_fd_pr__pfet_01v8_lvt w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ dense, leaves the input pair about 0.17 V

* TAIL
XMT VS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=18 mult=18         $ 4 uA to the pair, 0.5 uA to the shift

* INPUT PAIR
XM1 DP INP VS VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58     $ weak inversion, 96 um2 for flicker
XM2 DN INN VS VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58

* PMOS CASCODES
XM3 OUTN VBPC DP DP sky130_fd_pr__pfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58    $ well at source, no body effect
XM4 OUTP VBPC DN DN sky130_fd_pr__pfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58

* NMOS CASCODES
XM5 OUTN VBNC LN VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58          $ weak inversion
XM6 OUTP VBNC LP VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* LOADS
XM7 LN VCTRL VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=2 mult=2     $ 0.25 V overdrive, 100 um2 for flicker
XM8 LP VCTRL VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=2 mult=2

.ends frontend_ota
