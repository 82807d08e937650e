.subckt frontend VDD VSS INP INN OUTP OUTN
XCIP GP INP sky130_fd_pr__cap_mim_m3_1 w=10 l=10
C1 RN VSS ten
.ends frontend
