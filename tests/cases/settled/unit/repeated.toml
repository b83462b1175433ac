# Settled cases of the reader tests: the same point twice
corner = "tt"

[[point]]
library = "hd"
cell = "a21oi_2"
input = "A1"
output = "Y"
sense = "negative_unate"
table = "cell_rise"
slew_ns = 0.01611
load_pf = 0.002365

[[point]]
library = "hd"
cell = "a21oi_2"
input = "A1"
output = "Y"
sense = "negative_unate"
table = "cell_rise"
slew_ns = 0.01611
load_pf = 0.002365
