# A case with its own stack that names no window for the hybrid: the reader must fail, as
# default windows follow the kit's planes.
name = "own_stack_no_window"

[[slab]]
bottom = 0.0
permittivity = 3.9

[[wire]]
net = "strip"
x = -0.5
width = 1.0
bottom = 1.0
top = 1.0
