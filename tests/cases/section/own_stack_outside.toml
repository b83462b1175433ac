# A case with its own stack whose second wire reaches above the ceiling, outside every slab:
# the reader must fail with the file and the wire's line.
name = "own_stack_outside"
ceiling = 2.0

[[slab]]
bottom = 0.0
permittivity = 3.9

[[wire]]
net = "strip"
x = -0.5
width = 1.0
bottom = 1.0
top = 1.0

[[wire]]
net = "high"
x = 2.0
width = 1.0
bottom = 1.5
top = 2.5

[[window]]
x0 = -1.0
x1 = 1.0
z0 = 0.5
z1 = 1.5
