# Set-up for the three-state tests: the kit's files, a port-only netlist
models = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
spinit = "$PDK_ROOT/sky130A/libs.tech/combined/spinit"
netlists = "tests/cases/ebufn_ports.spice"

[corner.tt]
process = "tt"
vdd = 1.8
temperature = 25
conditions = "tt_025C_1v80"

[library.hd]
name = "esker_hd"
prefix = "sky130_fd_sc_hd__"
lef = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
kit.tt = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"

[cell.ebufn_2]
inputs = ["A", "TE_B"]
outputs = { Z = "(A)" }
three_state = { Z = "(TE_B)" }
