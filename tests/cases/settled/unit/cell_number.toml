# Settled cases of the reader tests: a cell given as a number
corner = "tt"

[[point]]
library = "hd"
cell = 21
input = "A1"
output = "Y"
sense = "negative_unate"
table = "cell_rise"
slew_ns = 0.01611
load_pf = 0.002365
