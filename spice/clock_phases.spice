.subckt clock_phases VDD VSS CLK RSTN P1 P1B P1D P1DB P2 P2D RST STROBE

* CLOCK INPUT
XICLK CLK VSS VSS VDD VDD CLKB sky130_fd_sc_hd__inv_1

* SAMPLING PHASE
XNP1 CLK P2D VSS VSS VDD VDD P1 sky130_fd_sc_hd__nor2_1    $ CLK low, so sampling ends on the rising edge
XIP1 P1 VSS VSS VDD VDD P1B sky130_fd_sc_hd__inv_1
XIP1D P1B VSS VSS VDD VDD P1D sky130_fd_sc_hd__inv_1
XIP1DB P1D VSS VSS VDD VDD P1DB sky130_fd_sc_hd__inv_1
XIP1DD P1DB VSS VSS VDD VDD P1DD sky130_fd_sc_hd__inv_1

* INTEGRATING PHASE
* P2 waits for P1DD, a copy of P1D taken after P1DB, so that the PMOS half of every sampling switch
* is off before the top plates reach the summing nodes. Started from P1D, P2 overlapped P1DB and
* let the input-dependent charge of those switches into the integrators.
XNP2 CLKB P1DD VSS VSS VDD VDD P2 sky130_fd_sc_hd__nor2_1
XIP2 P2 VSS VSS VDD VDD P2B sky130_fd_sc_hd__inv_1
XIP2D P2B VSS VSS VDD VDD P2D sky130_fd_sc_hd__inv_1

* RESET AND STROBE
* The comparator evaluates only within P1, while integrator 2 holds its output, and is back in
* precharge before P2 rises, so the SR latch holds the decision through the DAC phase
XIRST RSTN VSS VSS VDD VDD RST sky130_fd_sc_hd__inv_1
XNSTB P1B RST VSS VSS VDD VDD STROBE sky130_fd_sc_hd__nor2_1
.ends clock_phases
