* Bench cell test: a deck with one listed kit cell, one listed without parasitics and an own block
XBUF a vss vss vdd vdd b sky130_fd_sc_hd__buf_2
XINV b vss vss vdd vdd c sky130_fd_sc_hd__inv_1
XOWN c d own_block
.end
