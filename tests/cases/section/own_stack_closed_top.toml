# A case with its own stack whose top slab ends at z = 2 with no ceiling above it, so nothing
# holds the space above: the reader must fail with the file and the slab's line.
name = "own_stack_closed_top"

[[slab]]
bottom = 0.0
top = 2.0
permittivity = 3.9

[[wire]]
net = "strip"
x = -0.5
width = 1.0
bottom = 1.0
top = 1.0

[[window]]
x0 = -1.0
x1 = 1.0
z0 = 0.5
z1 = 1.5
