.subckt frontend VDD VSS INP INN OUTP OUTN VCM VRES IB_FE IB_CMFB

* INPUT CAPACITORS
XCIP GP INP sky130_fd_pr__cap_mim_m3_1 w=14.15 l=14.15 m=24 mult=24     $ 24 feedback units, gain near 40 dB with the drawn tap loads, even for a common centroid
XCIN GN INN sky130_fd_pr__cap_mim_m3_1 w=14.15 l=14.15 m=24 mult=24

* FEEDBACK
* Cf is four equal capacitors in series with every node of the element chain on a tap
* Each device then sees a quarter of the output swing, while a mid node left to its own few femtofarads
* lags a 1 kHz swing by milliseconds and the element rectifies it into tens of millivolts of input drift
XCFP1 GP MP1 sky130_fd_pr__cap_mim_m3_1 w=14.15 l=14.15     $ four in series equal one 7 um unit
XCFP2 MP1 RP sky130_fd_pr__cap_mim_m3_1 w=14.15 l=14.15
XCFP3 RP MP2 sky130_fd_pr__cap_mim_m3_1 w=14.15 l=14.15
XCFP4 MP2 OUTN sky130_fd_pr__cap_mim_m3_1 w=14.15 l=14.15
XCFN1 GN MN1 sky130_fd_pr__cap_mim_m3_1 w=14.15 l=14.15
XCFN2 MN1 RN sky130_fd_pr__cap_mim_m3_1 w=14.15 l=14.15
XCFN3 RN MN2 sky130_fd_pr__cap_mim_m3_1 w=14.15 l=14.15
XCFN4 MN2 OUTP sky130_fd_pr__cap_mim_m3_1 w=14.15 l=14.15

* PSEUDO-RESISTORS
* Two elements in series halve the end junction conductance that floors the corner at 70 C
XRP1 GP RP MP1 VDD VSS VRES RSTB pseudo_resistor
XRP2 RP OUTN MP2 VDD VSS VRES RSTB pseudo_resistor
XRN1 GN RN MN1 VDD VSS VRES RSTB pseudo_resistor
XRN2 RN OUTP MN2 VDD VSS VRES RSTB pseudo_resistor

* RESET DECODE
* The trip point must sit between the trimmed VRES (below 0.6 V) and VRES held by the reset (1.34 V at least).
* A regular-threshold PMOS leaves it near 0.65 V at slow PMOS and 0 C.
XMI1 RSTB VRES VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ lvt and short, for a trip point near 1 V
XMI2 RSTB VRES VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42    $ weak against the lvt PMOS

* AMPLIFIER
XOTA VDD VSS GP GN OUTP OUTN VCTRL IB_FE frontend_ota
XCMFB VDD VSS OUTP OUTN VCM VCTRL IB_CMFB frontend_cmfb

* LOAD CAPACITORS
XCLP OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=43 l=43        $ 3.75 pF, with integrator 1 about 4 pF a side
XCLN OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=43 l=43

.ends frontend
