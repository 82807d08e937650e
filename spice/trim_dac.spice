.subckt trim_dac VDD VSS TRIM3 TRIM2 TRIM1 TRIM0 RSTN VCM VRES IB_TRIM

* BIAS
XMB IB_TRIM IB_TRIM VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=20 mult=20   $ 0.5 uA, twenty 25 nA units

* CODE INVERTERS
XI0 TRIM0 VSS VSS VDD VDD T0B sky130_fd_sc_hd__inv_1
XI1 TRIM1 VSS VSS VDD VDD T1B sky130_fd_sc_hd__inv_1
XI2 TRIM2 VSS VSS VDD VDD T2B sky130_fd_sc_hd__inv_1
XI3 TRIM3 VSS VSS VDD VDD T3B sky130_fd_sc_hd__inv_1

* STEP CURRENTS
XMU M2 IB_TRIM VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58         $ the +1 step, always on
XMU0 N0 IB_TRIM VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU1 N1 IB_TRIM VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
XMU2 N2 IB_TRIM VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
XMU3 N3 IB_TRIM VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
XMS0 M2 T0B N0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS1 M2 T1B N1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS2 M2 T2B N2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS3 M2 T3B N3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* STEP RESISTOR
XRS M2 M VSS sky130_fd_pr__res_high_po_0p35 l=1000     $ 1 Mohm, 25 mV a step
XMM M M VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42      $ holds M near the elements' mid level

* REPLICA ELEMENT
XMR G G M2 M2 sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=96 mult=96       $ 96 element devices at 1 nA
XMRB NR IB_TRIM VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRD NR NR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=24 mult=24
XMRS G NR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42        $ about 1 nA

* MASTER SHIFTER
XMF VDD M F F sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42         $ same as the element shifters, body at source in deep n-well
XMFS F VRES VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SERVO AMPLIFIER
XMAT TA IB_TRIM VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2      $ 50 nA
XMA1 DA F TA TA sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA2 VRES G TA TA sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA3 DA DA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA4 VRES DA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCC VRES VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30          $ dominant pole of the servo

* RESET
XMRST VRES RSTN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ overrides the servo, sinks then pull hard

* WIRE LOADS
CWF F VSS 5f       $ estimate
CWG G VSS 5f
.ends trim_dac
