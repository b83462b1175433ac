# spef bench set-up for a unit test: no net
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
