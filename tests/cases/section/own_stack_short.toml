# A case with its own stack whose two nets meet: a zero-thickness strip lies on the top face
# of a thick wire of another net, which shorts them. The reader takes it; the build must fail.
name = "own_stack_short"

[[slab]]
bottom = 0.0
permittivity = 3.9

[[wire]]
net = "a"
x = 0.0
width = 1.0
bottom = 0.5
top = 1.0

[[wire]]
net = "b"
x = 0.5
width = 1.0
bottom = 1.0
top = 1.0

[[window]]
x0 = -1.0
x1 = 2.0
z0 = 0.25
z1 = 1.5
