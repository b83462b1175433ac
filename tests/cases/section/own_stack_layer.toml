# A case with its own stack whose wire names a kit layer: the reader must fail, since the
# case's slabs, not the kit's planes, place its wires.
name = "own_stack_layer"

[[slab]]
bottom = 0.0
permittivity = 3.9

[[wire]]
net = "strip"
layer = "met1"
x = -0.5
width = 1.0
bottom = 1.0
top = 1.0

[[window]]
x0 = -1.0
x1 = 1.0
z0 = 0.5
z1 = 1.5
