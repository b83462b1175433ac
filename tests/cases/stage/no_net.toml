# stage bench set-up of the reader tests: no net
[stage]
receiver = "inv_2"
receiver_input = "A"
receiver_output = "Y"
input_slews = [0.075, 0.4]
liberty = "lib/esker_{library}__{conditions}.lib"
tcl = "tcl/stage_timing.tcl"
deck = "decks/stage.sp"
block = "decks/stage_edge.sp"

[[stage.driver]]
cell = "inv_2"
input = "A"

[[stage.driver]]
cell = "xor2_1"
input = "A"
side = { B = 0 }

