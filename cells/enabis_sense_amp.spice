* ENABIS StrongARM sense amplifier with set-reset output latch
.subckt enabis_sense_amp SAE RST_N BL BLB Q VDD VSS

* tail
* 2.00/0.15: 60 mV split resolved to SET_N in 0.30 ns at ss 85 C 1.62 V
XM0 TAIL SAE VSS VSS sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1

* input pair
* 3.00/0.50: 3.3 mV VT sigma a device from the kit's nfet_01v8 matching terms, 4.7 mV a pair,
* and 3.2 fF on each bitline while SAE is low
XM1 P BL TAIL VSS sky130_fd_pr__nfet_01v8 w=3.00 l=0.50 as=0.87 ad=0.87 ps=6.58 pd=6.58 nf=1
XM2 PB BLB TAIL VSS sky130_fd_pr__nfet_01v8 w=3.00 l=0.50 as=0.87 ad=0.87 ps=6.58 pd=6.58 nf=1

* integration capacitors
* With the bitlines near VDD the input pair runs in triode, so the cross-coupled NMOS offset
* reaches the input almost one to one. About 17 fF on P and PB slows their fall, keeps the
* pair integrating longer and cuts that weight from 1.04 to 0.59.
XM31 VSS P VSS VSS sky130_fd_pr__nfet_01v8 w=2.00 l=1.00 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XM32 VSS PB VSS VSS sky130_fd_pr__nfet_01v8 w=2.00 l=1.00 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1

* regenerative pairs
* 3.00/0.30: 6.7 mV VT sigma a pair, 4.0 mV at the input
XM3 SET_N RESET_N P VSS sky130_fd_pr__nfet_01v8 w=3.00 l=0.30 as=0.87 ad=0.87 ps=6.58 pd=6.58 nf=1
XM4 RESET_N SET_N PB VSS sky130_fd_pr__nfet_01v8 w=3.00 l=0.30 as=0.87 ad=0.87 ps=6.58 pd=6.58 nf=1
* low-VT 1.00/0.35: pfet_01v8 (0.95 V at ss 0 C, table) and the NMOS pair (0.68 V) leave no overlap
* at 1.30 V and the latch stalls at mid-rail; weight at the input below 0.05
XM5 SET_N RESET_N VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.00 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XM6 RESET_N SET_N VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.00 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1

* precharge while SAE is low
* 0.84: internal nodes within 5 % of VDD 1.2 ns after SAE falls at ss 0 C 1.30 V
XM7 SET_N SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XM8 RESET_N SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XM9 P SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XM10 PB SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1

* output buffers
* Minimum inverters isolate SET_N and RESET_N from the latch, whose Miller load depends on the
* stored state and would otherwise favour the previous decision by about 40 mV. The second pair
* drives one pull-up gate each.
XM23 SET SET_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XM24 SET SET_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XM25 RESET RESET_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XM26 RESET RESET_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XM27 S_N SET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XM28 S_N SET VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XM29 R_N RESET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XM30 R_N RESET VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
* reset complement, minimum, it acts only in reset
XM16 RST RST_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XM17 RST RST_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1

* output latch, set and reset push-pull
* No device is stacked. A stack node between two devices that turn off together takes the channel
* charge of the last one, and in a NAND latch it settled 0.26 V below ground for a whole phase at
* ff 85 C, 1.98 V. Each side has one pull-down and one pull-up, on at the same edge.
* Wordline to Q 2.01 ns at ss 85 C 1.62 V on the schematic column, 1.94 ns on the extracted one
* (read_access bench)
* set: 0.84/0.15 down on LATCH, 0.84/0.20 up on HOLD
XM13 LATCH SET VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XM12 HOLD S_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
* reset: 0.84/0.15 down on HOLD, 0.84/0.20 up on LATCH
XM18 HOLD RESET VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XM33 LATCH R_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
* reset leaves Q at 0
XM20 HOLD RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
* keeper, 0.30 long so that every drive above wins it at any corner
XM11 HOLD LATCH VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XM14 HOLD LATCH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XM15 LATCH HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.30 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XM19 LATCH HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.30 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1

* output
* 0.84 and 1.68/0.20 into the Q line and its load gate
XM21 Q LATCH VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XM22 Q LATCH VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.20 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 nf=1

.ends
