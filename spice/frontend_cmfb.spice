.subckt frontend_cmfb VDD VSS OUTP OUTN VCM VCTRL IBIAS

* BIAS
XMB IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2    $ 0.5 uA in 0.25 uA units

* TAILS
XMT1 SA IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT2 SB IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT3 SC IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT4 SD IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SENSE PAIRS
XM1 X OUTP SA SA sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58          $ wells at sources for headroom at ss_cold
XM2 VCTRL VCM SB SB sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM3 X OUTN SC SC sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4 VCTRL VCM SD SD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* DEGENERATION
* Each 1 Mohm is a string of twenty straight 49 um segments, so that it can be drawn as parallel strips
* in place of one 1 mm body. It stays linear over a 0.25 V swing and slows the loop.
XRA1 SA RA1 VSS sky130_fd_pr__res_high_po_0p35 l=49
XRA2 RA1 RA2 VSS sky130_fd_pr__res_high_po_0p35 l=49
XRA3 RA2 RA3 VSS sky130_fd_pr__res_high_po_0p35 l=49
XRA4 RA3 RA4 VSS sky130_fd_pr__res_high_po_0p35 l=49
XRA5 RA4 RA5 VSS sky130_fd_pr__res_high_po_0p35 l=49
XRA6 RA5 RA6 VSS sky130_fd_pr__res_high_po_0p35 l=49
XRA7 RA6 RA7 VSS sky130_fd_pr__res_high_po_0p35 l=49
XRA8 RA7 RA8 VSS sky130_fd_pr__res_high_po_0p35 l=49
XRA9 RA8 RA9 VSS sky130_fd_pr__res_high_po_0p35 l=49
XRA10 RA9 RA10 VSS sky130_fd_pr__res_high_po_0p35 l=49
XRA11 RA10 RA11 VSS sky130_fd_pr__res_high_po_0p35 l=49
XRA12 RA11 RA12 VSS sky130_fd_pr__res_high_po_0p35 l=49
XRA13 RA12 RA13 VSS sky130_fd_pr__res_high_po_0p35 l=49
XRA14 RA13 RA14 VSS sky130_fd_pr__res_high_po_0p35 l=49
XRA15 RA14 RA15 VSS sky130_fd_pr__res_high_po_0p35 l=49
XRA16 RA15 RA16 VSS sky130_fd_pr__res_high_po_0p35 l=49
XRA17 RA16 RA17 VSS sky130_fd_pr__res_high_po_0p35 l=49
XRA18 RA17 RA18 VSS sky130_fd_pr__res_high_po_0p35 l=49
XRA19 RA18 RA19 VSS sky130_fd_pr__res_high_po_0p35 l=49
XRA20 RA19 SB VSS sky130_fd_pr__res_high_po_0p35 l=49

XRB1 SC RB1 VSS sky130_fd_pr__res_high_po_0p35 l=49
XRB2 RB1 RB2 VSS sky130_fd_pr__res_high_po_0p35 l=49
XRB3 RB2 RB3 VSS sky130_fd_pr__res_high_po_0p35 l=49
XRB4 RB3 RB4 VSS sky130_fd_pr__res_high_po_0p35 l=49
XRB5 RB4 RB5 VSS sky130_fd_pr__res_high_po_0p35 l=49
XRB6 RB5 RB6 VSS sky130_fd_pr__res_high_po_0p35 l=49
XRB7 RB6 RB7 VSS sky130_fd_pr__res_high_po_0p35 l=49
XRB8 RB7 RB8 VSS sky130_fd_pr__res_high_po_0p35 l=49
XRB9 RB8 RB9 VSS sky130_fd_pr__res_high_po_0p35 l=49
XRB10 RB9 RB10 VSS sky130_fd_pr__res_high_po_0p35 l=49
XRB11 RB10 RB11 VSS sky130_fd_pr__res_high_po_0p35 l=49
XRB12 RB11 RB12 VSS sky130_fd_pr__res_high_po_0p35 l=49
XRB13 RB12 RB13 VSS sky130_fd_pr__res_high_po_0p35 l=49
XRB14 RB13 RB14 VSS sky130_fd_pr__res_high_po_0p35 l=49
XRB15 RB14 RB15 VSS sky130_fd_pr__res_high_po_0p35 l=49
XRB16 RB15 RB16 VSS sky130_fd_pr__res_high_po_0p35 l=49
XRB17 RB16 RB17 VSS sky130_fd_pr__res_high_po_0p35 l=49
XRB18 RB17 RB18 VSS sky130_fd_pr__res_high_po_0p35 l=49
XRB19 RB18 RB19 VSS sky130_fd_pr__res_high_po_0p35 l=49
XRB20 RB19 SD VSS sky130_fd_pr__res_high_po_0p35 l=49

* OUTPUT DIODES
XM5A X X XS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58               $ balances the sense drains
XM5B XS X VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58
XM6A VCTRL VCTRL CS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58       $ two load units in series, a quarter of each load
XM6B CS VCTRL VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58

.ends frontend_cmfb
