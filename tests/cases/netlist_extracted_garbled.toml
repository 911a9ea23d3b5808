# Typer test: a configuration cut off inside a table
[[cell]
name = "sky130_fd_sc_hd__nand2_1"
