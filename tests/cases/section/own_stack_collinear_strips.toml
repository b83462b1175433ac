# A case with its own stack whose two zero-thickness strips of one net overlap along a line:
# the build must fail with the file and the second wire's line, since both would carry the
# same charge twice.
name = "own_stack_collinear_strips"

[[slab]]
bottom = 0.0
permittivity = 3.9

[[wire]]
net = "strip"
x = 0.0
width = 1.0
bottom = 1.0
top = 1.0

[[wire]]
net = "strip"
x = 0.5
width = 1.0
bottom = 1.0
top = 1.0
