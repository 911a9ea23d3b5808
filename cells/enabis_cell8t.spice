* ENABIS conducting-PMOS 8T bit cell
.subckt enabis_cell8t BL BLB WL WAL VDD VSS

* access, low VT for the read stack
* 1.00/0.15: 0.51 uA read at ss 0 C 1.30 V with body bias, against 0.43 uA with 0.84 on both
* read devices (table 2.4 uA/um at Vgs 0.7 V unbiased). More width loads the bitline further
XMN3 BL WL PN VSS sky130_fd_pr__nfet_01v8_lvt w=1.00 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XMN4 BLB WL PNB VSS sky130_fd_pr__nfet_01v8_lvt w=1.00 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1

* conducting, gates on WAL
* 1.00/0.35: shortest legal length. 1.26 adds 45 mV of N margin at sf but 26 % more gate on
* WAL, where each inverted gate is 2.4 fF (table cgg) and costs boost charge in every write
XMP3 PN WAL DN VDD sky130_fd_pr__pfet_01v8_lvt w=1.00 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XMP4 PNB WAL DNB VDD sky130_fd_pr__pfet_01v8_lvt w=1.00 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1

* drivers
* 0.42/0.50: weak enough that the access side lifts DNB in an N write at sf 0 C. The read
* lifts the low node to 0.35 V at ff 85 C 1.98 V, under the 0.68 V trip point
XMN1 DN DNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.50 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XMN2 DNB DN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.50 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1

* loads
* 0.42/2.00: long for the write floor. The N margin at sf 0 C is 322 mV mean at 2.00 and
* 282 mV at 1.00, where 4 sigma (47 mV at tt) leaves it under 100 mV. A written 1 takes
* 12.5 ns to reach 90 % of VDD at ss 0 C 1.30 V, inside the four L phases before the next
* wordline can rise
XMP1 DN DNB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2.00 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XMP2 DNB DN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2.00 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1

* The drawn cell's li plate on DN sets its power-up state (DN low), so no storage node load is added.

.ends enabis_cell8t
