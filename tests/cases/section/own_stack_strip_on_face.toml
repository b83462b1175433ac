# A case with its own stack whose zero-thickness strip lies on the top face of a thick wire
# of the same net: the build must fail with the file and the strip's line.
name = "own_stack_strip_on_face"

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
net = "a"
x = 0.25
width = 0.5
bottom = 1.0
top = 1.0
