# spef bench set-up for a unit test: slews decreasing
[spef]
driver = "inv_2"
driver_input = "A"
driver_output = "Y"
receiver = "inv_2"
receiver_input = "A"
receiver_output = "Y"
liberty = "lib/esker_{library}__{conditions}.lib"
tcl = "tcl/spef_timing.tcl"
input_slews = [0.5, 0.05]

[[spef.net]]
name = "met1_1mm"
case = "tests/cases/xsection/met1_single_w1x.toml"
wire = "wire"
length = 1000.0
