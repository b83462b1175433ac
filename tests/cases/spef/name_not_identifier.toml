# spef bench set-up for a unit test: name not identifier
[spef]
driver = "inv_2"
driver_input = "A"
driver_output = "Y"
receiver = "inv_2"
receiver_input = "A"
receiver_output = "Y"
liberty = "lib/esker_{library}__{conditions}.lib"
tcl = "tcl/spef_timing.tcl"
input_slews = [0.05, 0.5]

[[spef.net]]
name = "1mm_met1"
case = "tests/cases/xsection/met1_single_w1x.toml"
wire = "wire"
length = 1000.0
