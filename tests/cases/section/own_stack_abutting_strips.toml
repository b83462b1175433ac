# A case with its own stack whose two zero-thickness strips of one net meet end to end: the
# build must take them as one conductor.
name = "own_stack_abutting_strips"

[[slab]]
bottom = 0.0
permittivity = 3.9

[[wire]]
net = "strip"
x = 0.0
width = 0.5
bottom = 1.0
top = 1.0

[[wire]]
net = "strip"
x = 0.5
width = 0.5
bottom = 1.0
top = 1.0
