# A case with its own stack whose second slab starts inside the first: the reader must fail
# with the file and the second slab's line.
name = "own_stack_overlapping_slabs"

[[slab]]
bottom = 0.0
top = 1.0
permittivity = 3.9

[[slab]]
bottom = 0.5
permittivity = 1.0

[[wire]]
net = "strip"
x = -0.5
width = 1.0
bottom = 1.0
top = 1.0
