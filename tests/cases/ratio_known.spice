* Two sides of a front end as capacitors only: Cin of 20 units and Cf of four units in series
.subckt frontend VDD VSS INP INN OUTP OUTN
XCIP GP INP sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=20
XCFP1 GP MP1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCFP2 MP1 RP sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCFP3 RP MP2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCFP4 MP2 OUTN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIN GN INN sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=20
XCFN1 GN MN1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCFN2 MN1 RN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCFN3 RN MN2 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCFN4 MN2 OUTP sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XDUM DUM DUM sky130_fd_pr__cap_mim_m3_1 w=10 l=10
C1 RN VSS 10f
C2 GP VSS 50f
C3 INP VSS 30f
.ends frontend
