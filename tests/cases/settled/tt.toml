# Off-grid arc points timed from a settled cell, held against the written tt libraries
#
# Each point is timed in ngspice by esker-pi settled from the DC operating point of its starting
# input levels. Each is an output-rising edge whose delay grows with the time the cell has been
# idle, because a node of the series pull-up keeps the level that the last edge left on it.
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
cell = "xor2_1"
input = "B"
output = "X"
sense = "negative_unate"
table = "cell_rise"
slew_ns = 0.0157
load_pf = 0.00080

[[point]]
library = "hdll"
cell = "xor2_1"
input = "B"
output = "X"
sense = "negative_unate"
table = "cell_rise"
slew_ns = 0.4543
load_pf = 0.00082
