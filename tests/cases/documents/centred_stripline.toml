# The zero-thickness centred stripline: a strip 1 um wide midway between the ground plane
# and a grounded ceiling 2 um above it, in one dielectric of relative permittivity 3.9. Its
# capacitance is known in closed form from a conformal map, so it is the first row of the
# documents' report. The stack is the case's own, not the kit's.
name = "centred_stripline"
description = "a zero-thickness strip 1 um wide midway between two grounded planes 2 um apart, relative permittivity 3.9"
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

# the hybrid's inside region: the strip and half its width on each side, 0.5 um above and below
[[window]]
x0 = -1.0
x1 = 1.0
z0 = 0.5
z1 = 1.5
