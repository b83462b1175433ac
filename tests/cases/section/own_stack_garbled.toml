# A case with its own stack whose slab table is cut off mid-line: the reader must fail with
# the file and line.
name = "own_stack_garbled"
ceiling = 2.0

[[slab]]
bottom = 0.0
permittivity = = 3.9

[[wire]]
net = "strip"
x = -0.5
width = 1.0
bottom = 1.0
top = 1.0
