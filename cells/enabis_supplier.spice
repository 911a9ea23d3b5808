* ENABIS negative bias supplier for one column WAL
.subckt enabis_supplier PRE BOOST RNG WAL VDD VSS

* PRE complement and its VDD-domain copy
XMN1 PRE_N PRE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XMP1 PRE_N PRE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
* XMP2 leaks 37 nA in standby at ff 85 C but stays at 0.15, because at 0.18 its slower edge
* lifts stress_write at ff in N from 2.261 V to 2.280 V
XMN2 SHIFT PRE_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XMP2 SHIFT PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1

* negative level shifter, low rail on WAL
* WAL is at ground whenever SHIFT is low, so one stage with its NMOS source on WAL shifts
* without a cross-coupled pair, whose ratio fight would feed 150 uA into WAL as the pre-bias
* NMOS turns off. The pull-up takes PRE itself and is off one gate before SHIFT rises, so no
* crowbar current runs into WAL either.
* 0.42: every fF on SHIFT_N that is not tied to WAL lands on WAL as the pre-bias NMOS opens
XMP4 SHIFT_N PRE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
* 0.42/1.00: SHIFT_N falls in 0.3 ns at ss 0 C 1.62 V, slow enough that the pre-bias NMOS
* drains most of that charge while it is still on
XMN4 SHIFT_N SHIFT WAL WAL sky130_fd_pr__nfet_01v8 w=0.42 l=1.00 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1

* pre-bias NMOS
* 2.00/0.15: WAL is back within 2 mV of ground 0.8 ns after PRE falls at tt
XMN5 VSS SHIFT_N WAL WAL sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1

* Magic extracts the WAL p-well to deep n-well junction as a capacitance, not as a diode.

* pre-bias gate detector
* OFF rises only once SHIFT_N is 0.03 V (ss) to 0.2 V (ff) above WAL, below the NMOS threshold, so
* the pre-bias NMOS can no longer short the boost to ground. XMP6 at 0.15: at 0.30 OFF rose 0.7 ns
* after SHIFT_N fell at ss 0 C in N on the extracted column, and WAL reached its level after the
* wordline
XMN6 OFF SHIFT_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XMP6 OFF SHIFT_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1

* boost gates, open only once the pre-bias NMOS is off
* Cb0 is driven in both ranges, Cb1 only with RNG high and held at VDD otherwise.
* BOOST sits below OFF in each stack. BOOST falls first at the end of a write, so the stack
* nodes are still connected to the rising gate output and float high, not below ground.
* 0.42: GATE0 rises through the on XMN10 while OFF is held only by XMP6, and at 0.84 the
* channel charge lifted OFF to 2.27 V at ff in N. GATE0 only rises at the release.
XMP10 GATE0 BOOST VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XMP11 GATE0 OFF VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XMN10 GATE0 OFF STACK0 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.1764 ps=2.26 pd=2.10 nf=1
XMN11 STACK0 BOOST VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.1764 ad=0.2436 ps=2.10 pd=2.26 nf=1
* 0.18: off with VDD across it in standby, where 0.15 leaks 37 nA at ff 85 C
XMN12 ENABLE0 GATE0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XMP12 ENABLE0 GATE0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1

* Cb1's gate: a pull-down stack of three at 1.26, 1.5 times GATE0's pair of two, for the same
* pull-down strength
XMP20 GATE1 BOOST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XMP21 GATE1 OFF VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XMP22 GATE1 RNG VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XMN20 GATE1 OFF STACK1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.2646 ps=3.10 pd=2.94 nf=1
XMN21 STACK1 BOOST STACK2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.2646 ad=0.2646 ps=2.94 pd=2.94 nf=1
XMN22 STACK2 RNG VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.2646 ad=0.3654 ps=2.94 pd=3.10 nf=1
* 0.18 for the standby current, as XMP12
XMN23 ENABLE1 GATE1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XMP23 ENABLE1 GATE1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1

* capacitor drivers
* 1.00/2.00 for Cb0, its trim and 14 fF of extracted wire, and twice that for the two units of
* Cb1. On the extracted column WAL is within 5 % of its level 0.86 phase after PRE at ss 0 C
* 1.62 V, 0.09 phase before the wordline
XMN13 DRIVE0 ENABLE0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XMP13 DRIVE0 ENABLE0 VDD VDD sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XMN24 DRIVE1 ENABLE1 VSS VSS sky130_fd_pr__nfet_01v8 w=2.00 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1
XMP24 DRIVE1 ENABLE1 VDD VDD sky130_fd_pr__pfet_01v8 w=4.00 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1

* MIM units over the array, WAL on the top plate
* One 4 x 4 um unit is 34.4 fF (2 fF/um2 with 0.15 um of edge growth). The drawn column puts about
* 110 fF on WAL outside the MIM (cell gates, and 37 fF of array and 14 fF of capacitor-block
* wiring), so T is about 400 fF and the MIM share 0.73.
XCB0 WAL DRIVE0 sky130_fd_pr__cap_mim_m3_1 w=4.00 l=4.00
XCB1A WAL DRIVE1 sky130_fd_pr__cap_mim_m3_1 w=4.00 l=4.00
XCB1B WAL DRIVE1 sky130_fd_pr__cap_mim_m3_1 w=4.00 l=4.00
XCL0 WAL VSS sky130_fd_pr__cap_mim_m3_1 w=4.00 l=4.00
XCL1 WAL VSS sky130_fd_pr__cap_mim_m3_1 w=4.00 l=4.00
XCL2 WAL VSS sky130_fd_pr__cap_mim_m3_1 w=4.00 l=4.00
XCL3 WAL VSS sky130_fd_pr__cap_mim_m3_1 w=4.00 l=4.00
XCL4 WAL VSS sky130_fd_pr__cap_mim_m3_1 w=4.00 l=4.00

* injection trims on the driven plates
* Turning the pre-bias NMOS off leaves WAL 18 to 24 mV above ground in every corner and range, and
* the extracted wiring on WAL left tt 0.008 VDD shallow in N and 0.015 in L with the 6.0 and
* 4.8 fF trims of the schematic. 10.4 fF goes with Cb0 and 9.2 fF with Cb1, which only L drives.
* Cb0 and Cb1 stay whole units.
XCC WAL DRIVE0 sky130_fd_pr__cap_mim_m3_1 w=2.13 l=2.13
XCC1 WAL DRIVE1 sky130_fd_pr__cap_mim_m3_1 w=1.99 l=1.99

.ends enabis_supplier
