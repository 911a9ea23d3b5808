# Typer test: a configuration that lists every kit cell of netlist_small.v as extracted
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
parasitics = "rc"

[[cell]]
name = "sky130_fd_sc_hd__buf_2"
schematic = ""
parasitics = "c"

[[cell]]
name = "sky130_fd_sc_hd__conb_1"
schematic = ""
parasitics = "c"
