# A case with its own stack of two slabs under a ceiling, a thick wire across their interface
# and a zero-thickness strip above it: the reader and the build must take it as written.
name = "own_stack_two_slabs"
description = "two slabs under a ceiling"
ceiling = 3.0

[[slab]]
bottom = 0.0
top = 1.0
permittivity = 4.0

[[slab]]
bottom = 1.0
top = 3.0
permittivity = 1.0

[[wire]]
net = "low"
x = 0.0
width = 1.0
bottom = 0.75
top = 1.25

[[wire]]
net = "high"
x = 0.25
width = 0.5
bottom = 2.0
top = 2.0

[[window]]
x0 = -0.5
x1 = 1.5
z0 = 1.5
z1 = 2.5
