# A case with its own stack whose top slab ends at z = 1.5 under a ceiling at z = 2, leaving
# the space between empty: the reader must fail with the file and the slab's line.
name = "own_stack_short_of_ceiling"
ceiling = 2.0

[[slab]]
bottom = 0.0
top = 1.5
permittivity = 3.9

[[wire]]
net = "strip"
x = -0.5
width = 1.0
bottom = 1.0
top = 1.0
