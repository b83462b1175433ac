# Settled cases of the reader tests: a sense that Liberty does not have
corner = "tt"

[[point]]
library = "hd"
cell = "a21oi_2"
input = "A1"
output = "Y"
sense = "inverting"
table = "cell_rise"
slew_ns = 0.01611
load_pf = 0.002365
