# A case with its own stack whose wire starts below the ground plane, outside every slab: the
# reader must fail with the file and the wire's line.
name = "own_stack_below"

[[slab]]
bottom = 0.0
permittivity = 3.9

[[wire]]
net = "strip"
x = -0.5
width = 1.0
bottom = -0.1
top = 0.2

[[window]]
x0 = -1.0
x1 = 1.0
z0 = 0.5
z1 = 1.5
