* three fingers drawn both ways round, two capacitor units and repeated wire capacitors
.subckt cell A B G VDD VSS
X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.0 as=0.1 ps=0.5 w=1 l=0.5
X1 B G A VSS sky130_fd_pr__nfet_01v8 ad=0.4 pd=2.0 as=0.3 ps=1.5
+ w=1 l=0.5
X2 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.6 pd=3.0 as=0.5 ps=2.5 w=1 l=0.5
X3 A G B VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.0 as=0.1 ps=0.5 w=2 l=0.5
X4 A B sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X5 A B sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X6 B A sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 A B 1e-15
Cw1 B A 2e-15
Cw2 A A 5e-15
Cw3 A VSS 3e-15
.ends cell
