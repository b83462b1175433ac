# A case with its own stack whose lower slab reaches past the ceiling while another slab
# follows it: the reader must fail with the file and the lower slab's line.
name = "own_stack_ceiling_in_slab"
ceiling = 2.0

[[slab]]
bottom = 0.0
top = 2.5
permittivity = 3.9

[[slab]]
bottom = 2.5
permittivity = 1.0

[[wire]]
net = "strip"
x = -0.5
width = 1.0
bottom = 1.0
top = 1.0
