tech = "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech"
lef = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
cases = "tests/cases/xsection"
disturbed = "tests/cases/disturbed"

[variant]
tt = "nominal"
ss = "hrhc"

[fem]
steps = 3
grading = 0.3

[bem]
steps = 2
grading = 0.3

[hybrid]
steps = 3
grading = 0.3
divisions = 8

[plate]
widths = [100.0, 200.0]
margin = 20.0
