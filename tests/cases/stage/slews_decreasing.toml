# stage bench set-up of the reader tests: slews decreasing
[stage]
receiver = "inv_2"
receiver_input = "A"
receiver_output = "Y"
input_slews = [0.4, 0.075]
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

[[stage.net]]
name = "met1_1mm"
case = "tests/cases/xsection/met1_single_w1x.toml"
wire = "wire"
length = 1000.0

[[stage.net]]
name = "met1_10um"
case = "tests/cases/xsection/met1_single_w1x.toml"
wire = "wire"
length = 10.0
drivers = ["xor2_1"]
