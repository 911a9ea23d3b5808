* blocks of the energy split case
.subckt enabis_precharge PCH_N BL BLB VDD VSS
* bitline device: 1.8 V / 1001 Ohm for 1 ns is 3.237 pJ
R1 BL VDD 1k
* buffer: 1.8 V / 2001 Ohm for 1 ns is 1.619 pJ
R2 REL VDD 2k
R3 REL VSS 1
.ends

.subckt enabis_write_driver WDE D BL BLB VDD VSS
* 1.8 V / 3000 Ohm for 1 ns is 1.080 pJ
R1 VDD VSS 3k
.ends

.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
R1 VPWR X 1k
.ends

.subckt enabis_sequencer CLK WLE VDD VSS
* line buffer: 1.8 V / 2000 Ohm (with the line's load) for 1 ns is 1.620 pJ
Xbuffer CLK VSS VSS VDD VDD WLE sky130_fd_sc_hd__buf_2
* logic: 1.8 V / 4000 Ohm for 1 ns is 0.810 pJ
R2 VDD VSS 4k
.ends

.subckt enabis_macro CLK VDD VSS
Xsequencer CLK wle VDD VSS enabis_sequencer
RLOAD wle VSS 1k
.ends
