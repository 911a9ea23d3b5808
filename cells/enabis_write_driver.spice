* ENABIS cross-coupled bitline write driver
.subckt enabis_write_driver WDE D BL BLB VDD VSS

* data and enable complements
* 0.42 and 0.84/0.18, one pull-down gate or two hold-up gates each, 0.7 nA standby at ff 85 C
XMN1 D_N D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XMP1 D_N D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XMN2 WDE_N WDE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XMP2 WDE_N WDE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1

* pull-downs, enable device on the line side
* 1.20 each: the stack takes 25 fF below 10 % of VDD 0.55 ns after WDE at ss 0 C 1.30 V
* (nfet 0.15 table, 151 uA/um at 1.30 V)
XMN3 BLB WDE PULL_B VSS sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 as=0.252 ad=0.348 ps=2.82 pd=3.18 nf=1
XMN4 PULL_B D VSS VSS sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 as=0.348 ad=0.252 ps=3.18 pd=2.82 nf=1
XMN5 BL WDE PULL_A VSS sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 as=0.252 ad=0.348 ps=2.82 pd=3.18 nf=1
XMN6 PULL_A D_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 as=0.348 ad=0.252 ps=3.18 pd=2.82 nf=1

* cross-coupled hold-up, enabled by WDE
* 0.84: holds the high line against the written cell and the falling line's coupling
XMP3 HOLD_A BLB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.1764 ps=2.26 pd=2.10 nf=1
XMP4 BL WDE_N HOLD_A VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.1764 ad=0.2436 ps=2.10 pd=2.26 nf=1
XMP5 HOLD_B BL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.1764 ps=2.26 pd=2.10 nf=1
XMP6 BLB WDE_N HOLD_B VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.1764 ad=0.2436 ps=2.10 pd=2.26 nf=1

.ends
