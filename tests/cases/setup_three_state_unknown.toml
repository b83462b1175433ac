# Set-up whose three_state names a pin that is not an output; reading it must fail
models = "models.spice"
spinit = "spinit"
netlists = "{cell}.spice"

[corner.tt]
process = "tt"
vdd = 1.8
temperature = 25
conditions = "tt_025C_1v80"

[library.hd]
name = "esker_hd"
prefix = "sky130_fd_sc_hd__"
lef = "cells.lef"
kit = { tt = "kit.lib" }

[cell.ebufn_2]
inputs = ["A", "TE_B"]
outputs = { Z = "(A)" }
three_state = { Y = "(TE_B)" }
