include = "signoff/kumux.limits.toml"

[library]
cells = ["own_cell"]
schematic = "analog/{cell}.spice"

# the sequencer's kit cells, typed by scripts/kit_cells.py from the flow's final netlist
# each is simulated from the kit's own layout, extracted with capacitance only; parasitics
# in [library] would reach the project's cells and not the kit's
[[cell]]
name = "sky130_fd_sc_hd__clkinv_1"
schematic = ""
parasitics = "c"

[[cell]]
name = "sky130_fd_sc_hd__nand2_1"
schematic = ""
parasitics = "c"
