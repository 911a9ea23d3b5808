* ENABIS bitline precharge with equaliser and release compensation
.subckt enabis_precharge PCH_N BL BLB VDD VSS

* local buffer of PCH_N
* 0.42 minimum, one gate load on the shared PCH_N line
XMN1 REL PCH_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
* 0.42/0.18, length for leakage (1.4 nA/um at ff 85 C against 57 nA/um at 0.15)
XMP1 REL PCH_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1

* gate driver
* 0.84: gate falls in under 100 ps, precharge turns on at once
XMN2 GATE REL VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
* 0.42/0.30: weak pull-up, gate rises in 0.49 ns at tt and 1.57 ns at ss 0 C 1.30 V, so most of
* the channel charge of XMP3 to XMP5 drains back into VDD as they turn off
XMP2 GATE REL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1

* precharge and equaliser
* 1.50: 25 fF from 0 to 98 % of VDD in 0.53 ns at ss 0 C 1.62 V (pfet 0.15 table, 111 uA/um at 1.62 V)
XMP3 BL GATE VDD VDD sky130_fd_pr__pfet_01v8 w=1.50 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 nf=1
XMP4 BLB GATE VDD VDD sky130_fd_pr__pfet_01v8 w=1.50 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 nf=1
* 0.84: shares the written line's charge, residual split under 0.01 mV at the end of an N phase
XMP5 BL GATE BLB VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1

* dummy gate driver
* Strong pull-up and weak pull-down put the trip point high, so the dummies switch only once
* the precharge devices are off and their charge is taken from the floating bitlines.
XMN6 DUMMY GATE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XMP6 DUMMY GATE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1

* release compensation
* 1.00: released lines settle 23 mV below VDD at ff 85 C 1.98 V and 6 mV below at ss 0 C 1.30 V
* (0.42 leaves them 23 mV above VDD at ff, no dummy 57 mV)
XMP7 BL DUMMY BL VDD sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XMP8 BLB DUMMY BLB VDD sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1

.ends
