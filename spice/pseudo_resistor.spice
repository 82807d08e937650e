.subckt pseudo_resistor A B MID VDD VSS VRES RSTB

* ELEMENT
XM1 A G MID MID sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42      $ small junctions, they leak at 70 C
XM2 B G MID MID sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* GATE SHIFTER
* The follower sits in its own deep n-well with its body at G
* With its body at VSS its gain is near 0.84, and the element VSG then swings with the signal and rectifies it
XM3 VDD MID G G sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42      $ gate input, draws nothing from MID
XM4 G VRES VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42      $ copy of the master sink in trim_dac

* RESET
XM5 A RSTB B MID sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0 as=0 pd=0 ps=0      $ lvt for its 0.7 V of VSG in reset, drawn on the element end diffusions
.ends pseudo_resistor
