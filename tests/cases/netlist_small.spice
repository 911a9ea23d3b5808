* small: typed out by scripts/netlist_to_spice.py from tests/cases/netlist_small.v
.subckt small CLK RST_N A0 A1 Y0 Y1 Z K VDD VSS
X_1_ A0 A1 VSS VSS VDD VDD n_0_ sky130_fd_sc_hd__nand2_1
X_2_ CLK n_0_ RST_N VSS VSS VDD VDD q_0 sky130_fd_sc_hd__dfrtp_1
X_3_ q_0 VSS VSS VDD VDD Z sky130_fd_sc_hd__inv_1
X_4_ q_0 VSS VSS VDD VDD Y1 sky130_fd_sc_hd__buf_2
X_5_ n_0_ tie_hi VSS VSS VDD VDD K sky130_fd_sc_hd__nand2_1
XTIE0 VSS VSS VDD VDD tie_open Y0 sky130_fd_sc_hd__conb_1
XTIE1 VSS VSS VDD VDD tie_hi tie_open_2 sky130_fd_sc_hd__conb_1
.ends small
