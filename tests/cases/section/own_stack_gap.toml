# A case with its own stack that lacks a slab between z = 1 and z = 1.5: the reader must fail
# with the file and the second slab's line.
name = "own_stack_gap"

[[slab]]
bottom = 0.0
top = 1.0
permittivity = 3.9

[[slab]]
bottom = 1.5
permittivity = 1.0

[[wire]]
net = "strip"
x = -0.5
width = 1.0
bottom = 0.5
top = 0.6

[[window]]
x0 = -1.0
x1 = 1.0
z0 = 0.2
z1 = 0.8
