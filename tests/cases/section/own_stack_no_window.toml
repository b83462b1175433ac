# A case with its own stack that names no window: it reads and builds, since FEM and BEM need
# none, and the hybrid must refuse it, as default windows follow the kit's planes.
name = "own_stack_no_window"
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
