* ENABIS row decoder, two WLE-gated 2-to-4 predecoders and sixteen wordline drivers
.subckt enabis_decoder A0 A1 A2 A3 WLE WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12
+ WL13 WL14 WL15 VDD VSS

* address complements
* 0.42 and 0.84/0.20, two predecoder gates each; PMOS at 0.20 for leakage (0.13 nA/um at ff
* 85 C against 57 nA/um at 0.15)
XMN_A0 A0_N A0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XMP_A0 A0_N A0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XMN_A1 A1_N A1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XMP_A1 A1_N A1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XMN_A2 A2_N A2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XMP_A2 A2_N A2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XMN_A3 A3_N A3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XMP_A3 A3_N A3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1

* low predecoder, LOW_j = WLE and A1 A0 = j
* NAND3 stack 1.26 with WLE next to the output, since it arrives last; inverter 0.84 and 2.52/0.20
* into four NAND2 inputs and the predecode wire
XMN_LOW0_E LOW0_N WLE LOW0_X VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.2646 ad=0.3654 ps=2.94 pd=3.10 nf=1
XMN_LOW0_H LOW0_X A1_N LOW0_Y VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.2646 ad=0.2646 ps=2.94 pd=2.94 nf=1
XMN_LOW0_L LOW0_Y A0_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.2646 ps=3.10 pd=2.94 nf=1
XMP_LOW0_E LOW0_N WLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XMP_LOW0_H LOW0_N A1_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XMP_LOW0_L LOW0_N A0_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XMN_LOW0 LOW0 LOW0_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XMP_LOW0 LOW0 LOW0_N VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.20 as=0.7308 ad=0.7308 ps=5.62 pd=5.62 nf=1

XMN_LOW1_E LOW1_N WLE LOW1_X VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.2646 ad=0.3654 ps=2.94 pd=3.10 nf=1
XMN_LOW1_H LOW1_X A1_N LOW1_Y VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.2646 ad=0.2646 ps=2.94 pd=2.94 nf=1
XMN_LOW1_L LOW1_Y A0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.2646 ps=3.10 pd=2.94 nf=1
XMP_LOW1_E LOW1_N WLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XMP_LOW1_H LOW1_N A1_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XMP_LOW1_L LOW1_N A0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XMN_LOW1 LOW1 LOW1_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XMP_LOW1 LOW1 LOW1_N VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.20 as=0.7308 ad=0.7308 ps=5.62 pd=5.62 nf=1

XMN_LOW2_E LOW2_N WLE LOW2_X VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.2646 ad=0.3654 ps=2.94 pd=3.10 nf=1
XMN_LOW2_H LOW2_X A1 LOW2_Y VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.2646 ad=0.2646 ps=2.94 pd=2.94 nf=1
XMN_LOW2_L LOW2_Y A0_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.2646 ps=3.10 pd=2.94 nf=1
XMP_LOW2_E LOW2_N WLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XMP_LOW2_H LOW2_N A1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XMP_LOW2_L LOW2_N A0_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XMN_LOW2 LOW2 LOW2_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XMP_LOW2 LOW2 LOW2_N VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.20 as=0.7308 ad=0.7308 ps=5.62 pd=5.62 nf=1

XMN_LOW3_E LOW3_N WLE LOW3_X VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.2646 ad=0.3654 ps=2.94 pd=3.10 nf=1
XMN_LOW3_H LOW3_X A1 LOW3_Y VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.2646 ad=0.2646 ps=2.94 pd=2.94 nf=1
XMN_LOW3_L LOW3_Y A0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.2646 ps=3.10 pd=2.94 nf=1
XMP_LOW3_E LOW3_N WLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XMP_LOW3_H LOW3_N A1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XMP_LOW3_L LOW3_N A0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XMN_LOW3 LOW3 LOW3_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XMP_LOW3 LOW3 LOW3_N VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.20 as=0.7308 ad=0.7308 ps=5.62 pd=5.62 nf=1

* high predecoder, HIGH_k = WLE and A3 A2 = k, sized as the low one
XMN_HIGH0_E HIGH0_N WLE HIGH0_X VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.2646 ad=0.3654 ps=2.94 pd=3.10 nf=1
XMN_HIGH0_H HIGH0_X A3_N HIGH0_Y VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.2646 ad=0.2646 ps=2.94 pd=2.94 nf=1
XMN_HIGH0_L HIGH0_Y A2_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.2646 ps=3.10 pd=2.94 nf=1
XMP_HIGH0_E HIGH0_N WLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XMP_HIGH0_H HIGH0_N A3_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XMP_HIGH0_L HIGH0_N A2_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XMN_HIGH0 HIGH0 HIGH0_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XMP_HIGH0 HIGH0 HIGH0_N VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.20 as=0.7308 ad=0.7308 ps=5.62 pd=5.62 nf=1

XMN_HIGH1_E HIGH1_N WLE HIGH1_X VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.2646 ad=0.3654 ps=2.94 pd=3.10 nf=1
XMN_HIGH1_H HIGH1_X A3_N HIGH1_Y VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.2646 ad=0.2646 ps=2.94 pd=2.94 nf=1
XMN_HIGH1_L HIGH1_Y A2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.2646 ps=3.10 pd=2.94 nf=1
XMP_HIGH1_E HIGH1_N WLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XMP_HIGH1_H HIGH1_N A3_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XMP_HIGH1_L HIGH1_N A2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XMN_HIGH1 HIGH1 HIGH1_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XMP_HIGH1 HIGH1 HIGH1_N VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.20 as=0.7308 ad=0.7308 ps=5.62 pd=5.62 nf=1

XMN_HIGH2_E HIGH2_N WLE HIGH2_X VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.2646 ad=0.3654 ps=2.94 pd=3.10 nf=1
XMN_HIGH2_H HIGH2_X A3 HIGH2_Y VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.2646 ad=0.2646 ps=2.94 pd=2.94 nf=1
XMN_HIGH2_L HIGH2_Y A2_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.2646 ps=3.10 pd=2.94 nf=1
XMP_HIGH2_E HIGH2_N WLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XMP_HIGH2_H HIGH2_N A3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XMP_HIGH2_L HIGH2_N A2_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XMN_HIGH2 HIGH2 HIGH2_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XMP_HIGH2 HIGH2 HIGH2_N VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.20 as=0.7308 ad=0.7308 ps=5.62 pd=5.62 nf=1

XMN_HIGH3_E HIGH3_N WLE HIGH3_X VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.2646 ad=0.3654 ps=2.94 pd=3.10 nf=1
XMN_HIGH3_H HIGH3_X A3 HIGH3_Y VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.2646 ad=0.2646 ps=2.94 pd=2.94 nf=1
XMN_HIGH3_L HIGH3_Y A2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.2646 ps=3.10 pd=2.94 nf=1
XMP_HIGH3_E HIGH3_N WLE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XMP_HIGH3_H HIGH3_N A3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XMP_HIGH3_L HIGH3_N A2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XMN_HIGH3 HIGH3 HIGH3_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XMP_HIGH3 HIGH3 HIGH3_N VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.20 as=0.7308 ad=0.7308 ps=5.62 pd=5.62 nf=1

* predecode wire estimates, 40 um of met1 along the decoder at 0.2 fF/um
CLOW0 LOW0 VSS 8f
CLOW1 LOW1 VSS 8f
CLOW2 LOW2 VSS 8f
CLOW3 LOW3 VSS 8f
CHIGH0 HIGH0 VSS 8f
CHIGH1 HIGH1 VSS 8f
CHIGH2 HIGH2 VSS 8f
CHIGH3 HIGH3 VSS 8f

* row gates and wordline drivers, WL_i = LOW_(i mod 4) and HIGH_(i div 4)
* NAND2 stack 1.26, pull-ups 0.84/0.20. Driver 1.68 and 4.20/0.20 into 16 cells (1.34 fF each,
* simulated) and the strap below, WLE to WL 1.03 ns at ss 0 C 1.30 V and 0.46 ns at 1.62 V
XMN_ROW0_L WL0_N LOW0 ROW0_X VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.2646 ad=0.3654 ps=2.94 pd=3.10 nf=1
XMN_ROW0_H ROW0_X HIGH0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.2646 ps=3.10 pd=2.94 nf=1
XMP_ROW0_L WL0_N LOW0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XMP_ROW0_H WL0_N HIGH0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XMN_WL0 WL0 WL0_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 nf=1
XMP_WL0 WL0 WL0_N VDD VDD sky130_fd_pr__pfet_01v8 w=4.20 l=0.20 as=1.218 ad=1.218 ps=8.98 pd=8.98 nf=1

XMN_ROW1_L WL1_N LOW1 ROW1_X VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.2646 ad=0.3654 ps=2.94 pd=3.10 nf=1
XMN_ROW1_H ROW1_X HIGH0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.2646 ps=3.10 pd=2.94 nf=1
XMP_ROW1_L WL1_N LOW1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XMP_ROW1_H WL1_N HIGH0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XMN_WL1 WL1 WL1_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 nf=1
XMP_WL1 WL1 WL1_N VDD VDD sky130_fd_pr__pfet_01v8 w=4.20 l=0.20 as=1.218 ad=1.218 ps=8.98 pd=8.98 nf=1

XMN_ROW2_L WL2_N LOW2 ROW2_X VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.2646 ad=0.3654 ps=2.94 pd=3.10 nf=1
XMN_ROW2_H ROW2_X HIGH0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.2646 ps=3.10 pd=2.94 nf=1
XMP_ROW2_L WL2_N LOW2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XMP_ROW2_H WL2_N HIGH0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XMN_WL2 WL2 WL2_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 nf=1
XMP_WL2 WL2 WL2_N VDD VDD sky130_fd_pr__pfet_01v8 w=4.20 l=0.20 as=1.218 ad=1.218 ps=8.98 pd=8.98 nf=1

XMN_ROW3_L WL3_N LOW3 ROW3_X VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.2646 ad=0.3654 ps=2.94 pd=3.10 nf=1
XMN_ROW3_H ROW3_X HIGH0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.2646 ps=3.10 pd=2.94 nf=1
XMP_ROW3_L WL3_N LOW3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XMP_ROW3_H WL3_N HIGH0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XMN_WL3 WL3 WL3_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 nf=1
XMP_WL3 WL3 WL3_N VDD VDD sky130_fd_pr__pfet_01v8 w=4.20 l=0.20 as=1.218 ad=1.218 ps=8.98 pd=8.98 nf=1

XMN_ROW4_L WL4_N LOW0 ROW4_X VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.2646 ad=0.3654 ps=2.94 pd=3.10 nf=1
XMN_ROW4_H ROW4_X HIGH1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.2646 ps=3.10 pd=2.94 nf=1
XMP_ROW4_L WL4_N LOW0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XMP_ROW4_H WL4_N HIGH1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XMN_WL4 WL4 WL4_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 nf=1
XMP_WL4 WL4 WL4_N VDD VDD sky130_fd_pr__pfet_01v8 w=4.20 l=0.20 as=1.218 ad=1.218 ps=8.98 pd=8.98 nf=1

XMN_ROW5_L WL5_N LOW1 ROW5_X VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.2646 ad=0.3654 ps=2.94 pd=3.10 nf=1
XMN_ROW5_H ROW5_X HIGH1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.2646 ps=3.10 pd=2.94 nf=1
XMP_ROW5_L WL5_N LOW1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XMP_ROW5_H WL5_N HIGH1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XMN_WL5 WL5 WL5_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 nf=1
XMP_WL5 WL5 WL5_N VDD VDD sky130_fd_pr__pfet_01v8 w=4.20 l=0.20 as=1.218 ad=1.218 ps=8.98 pd=8.98 nf=1

XMN_ROW6_L WL6_N LOW2 ROW6_X VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.2646 ad=0.3654 ps=2.94 pd=3.10 nf=1
XMN_ROW6_H ROW6_X HIGH1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.2646 ps=3.10 pd=2.94 nf=1
XMP_ROW6_L WL6_N LOW2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XMP_ROW6_H WL6_N HIGH1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XMN_WL6 WL6 WL6_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 nf=1
XMP_WL6 WL6 WL6_N VDD VDD sky130_fd_pr__pfet_01v8 w=4.20 l=0.20 as=1.218 ad=1.218 ps=8.98 pd=8.98 nf=1

XMN_ROW7_L WL7_N LOW3 ROW7_X VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.2646 ad=0.3654 ps=2.94 pd=3.10 nf=1
XMN_ROW7_H ROW7_X HIGH1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.2646 ps=3.10 pd=2.94 nf=1
XMP_ROW7_L WL7_N LOW3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XMP_ROW7_H WL7_N HIGH1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XMN_WL7 WL7 WL7_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 nf=1
XMP_WL7 WL7 WL7_N VDD VDD sky130_fd_pr__pfet_01v8 w=4.20 l=0.20 as=1.218 ad=1.218 ps=8.98 pd=8.98 nf=1

XMN_ROW8_L WL8_N LOW0 ROW8_X VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.2646 ad=0.3654 ps=2.94 pd=3.10 nf=1
XMN_ROW8_H ROW8_X HIGH2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.2646 ps=3.10 pd=2.94 nf=1
XMP_ROW8_L WL8_N LOW0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XMP_ROW8_H WL8_N HIGH2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XMN_WL8 WL8 WL8_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 nf=1
XMP_WL8 WL8 WL8_N VDD VDD sky130_fd_pr__pfet_01v8 w=4.20 l=0.20 as=1.218 ad=1.218 ps=8.98 pd=8.98 nf=1

XMN_ROW9_L WL9_N LOW1 ROW9_X VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.2646 ad=0.3654 ps=2.94 pd=3.10 nf=1
XMN_ROW9_H ROW9_X HIGH2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.2646 ps=3.10 pd=2.94 nf=1
XMP_ROW9_L WL9_N LOW1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XMP_ROW9_H WL9_N HIGH2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XMN_WL9 WL9 WL9_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 nf=1
XMP_WL9 WL9 WL9_N VDD VDD sky130_fd_pr__pfet_01v8 w=4.20 l=0.20 as=1.218 ad=1.218 ps=8.98 pd=8.98 nf=1

XMN_ROW10_L WL10_N LOW2 ROW10_X VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.2646 ad=0.3654 ps=2.94 pd=3.10 nf=1
XMN_ROW10_H ROW10_X HIGH2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.2646 ps=3.10 pd=2.94 nf=1
XMP_ROW10_L WL10_N LOW2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XMP_ROW10_H WL10_N HIGH2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XMN_WL10 WL10 WL10_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 nf=1
XMP_WL10 WL10 WL10_N VDD VDD sky130_fd_pr__pfet_01v8 w=4.20 l=0.20 as=1.218 ad=1.218 ps=8.98 pd=8.98 nf=1

XMN_ROW11_L WL11_N LOW3 ROW11_X VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.2646 ad=0.3654 ps=2.94 pd=3.10 nf=1
XMN_ROW11_H ROW11_X HIGH2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.2646 ps=3.10 pd=2.94 nf=1
XMP_ROW11_L WL11_N LOW3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XMP_ROW11_H WL11_N HIGH2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XMN_WL11 WL11 WL11_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 nf=1
XMP_WL11 WL11 WL11_N VDD VDD sky130_fd_pr__pfet_01v8 w=4.20 l=0.20 as=1.218 ad=1.218 ps=8.98 pd=8.98 nf=1

XMN_ROW12_L WL12_N LOW0 ROW12_X VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.2646 ad=0.3654 ps=2.94 pd=3.10 nf=1
XMN_ROW12_H ROW12_X HIGH3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.2646 ps=3.10 pd=2.94 nf=1
XMP_ROW12_L WL12_N LOW0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XMP_ROW12_H WL12_N HIGH3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XMN_WL12 WL12 WL12_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 nf=1
XMP_WL12 WL12 WL12_N VDD VDD sky130_fd_pr__pfet_01v8 w=4.20 l=0.20 as=1.218 ad=1.218 ps=8.98 pd=8.98 nf=1

XMN_ROW13_L WL13_N LOW1 ROW13_X VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.2646 ad=0.3654 ps=2.94 pd=3.10 nf=1
XMN_ROW13_H ROW13_X HIGH3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.2646 ps=3.10 pd=2.94 nf=1
XMP_ROW13_L WL13_N LOW1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XMP_ROW13_H WL13_N HIGH3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XMN_WL13 WL13 WL13_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 nf=1
XMP_WL13 WL13 WL13_N VDD VDD sky130_fd_pr__pfet_01v8 w=4.20 l=0.20 as=1.218 ad=1.218 ps=8.98 pd=8.98 nf=1

XMN_ROW14_L WL14_N LOW2 ROW14_X VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.2646 ad=0.3654 ps=2.94 pd=3.10 nf=1
XMN_ROW14_H ROW14_X HIGH3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.2646 ps=3.10 pd=2.94 nf=1
XMP_ROW14_L WL14_N LOW2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XMP_ROW14_H WL14_N HIGH3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XMN_WL14 WL14 WL14_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 nf=1
XMP_WL14 WL14 WL14_N VDD VDD sky130_fd_pr__pfet_01v8 w=4.20 l=0.20 as=1.218 ad=1.218 ps=8.98 pd=8.98 nf=1

XMN_ROW15_L WL15_N LOW3 ROW15_X VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.2646 ad=0.3654 ps=2.94 pd=3.10 nf=1
XMN_ROW15_H ROW15_X HIGH3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.3654 ad=0.2646 ps=3.10 pd=2.94 nf=1
XMP_ROW15_L WL15_N LOW3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XMP_ROW15_H WL15_N HIGH3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.20 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1
XMN_WL15 WL15 WL15_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94 nf=1
XMP_WL15 WL15 WL15_N VDD VDD sky130_fd_pr__pfet_01v8 w=4.20 l=0.20 as=1.218 ad=1.218 ps=8.98 pd=8.98 nf=1

* wordline strap estimates, 50 um of met1 over the poly across 16 columns at 0.2 fF/um
CWL0 WL0 VSS 10f
CWL1 WL1 VSS 10f
CWL2 WL2 VSS 10f
CWL3 WL3 VSS 10f
CWL4 WL4 VSS 10f
CWL5 WL5 VSS 10f
CWL6 WL6 VSS 10f
CWL7 WL7 VSS 10f
CWL8 WL8 VSS 10f
CWL9 WL9 VSS 10f
CWL10 WL10 VSS 10f
CWL11 WL11 VSS 10f
CWL12 WL12 VSS 10f
CWL13 WL13 VSS 10f
CWL14 WL14 VSS 10f
CWL15 WL15 VSS 10f

.ends
