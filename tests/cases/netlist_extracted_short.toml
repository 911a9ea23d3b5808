# Typer test: inv_1 is listed without parasitics and conb_1 not at all
include = "signoff/enabis.limits.toml"

[[cell]]
name = "sky130_fd_sc_hd__nand2_1"
schematic = ""
parasitics = "c"

[[cell]]
name = "sky130_fd_sc_hd__dfrtp_1"
schematic = ""
parasitics = "c"

[[cell]]
name = "sky130_fd_sc_hd__inv_1"
schematic = ""

[[cell]]
name = "sky130_fd_sc_hd__buf_2"
schematic = ""
parasitics = "c"
