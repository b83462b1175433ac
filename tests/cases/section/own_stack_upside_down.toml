# A case with its own stack whose first slab's top lies below its bottom: the reader must
# fail with the file and the slab's line.
name = "own_stack_upside_down"

[[slab]]
bottom = 0.0
top = -1.0
permittivity = 3.9

[[slab]]
bottom = -1.0
permittivity = 1.0

[[wire]]
net = "strip"
x = -0.5
width = 1.0
bottom = 1.0
top = 1.0
