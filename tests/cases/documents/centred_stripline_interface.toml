# The zero-thickness centred stripline on the interface of two dielectrics: relative
# permittivity 3.9 below the strip and 1 above it, between planes 2 um apart. The field of
# the one-dielectric stripline has no normal component off the strip in its plane, so it
# holds here too and the closed form is 2 eps0 (3.9 + 1) K(k') / K(k). It tests a strip on
# an interface, as every microstrip has.
name = "centred_stripline_interface"
description = "a zero-thickness strip 1 um wide midway between two grounded planes 2 um apart, on the interface of relative permittivity 3.9 below and 1 above"
ceiling = 2.0

[[slab]]
bottom = 0.0
top = 1.0
permittivity = 3.9

[[slab]]
bottom = 1.0
permittivity = 1.0

[[wire]]
net = "strip"
x = -0.5
width = 1.0
bottom = 1.0
top = 1.0

# the hybrid's inside region, across the interface
[[window]]
x0 = -1.0
x1 = 1.0
z0 = 0.5
z1 = 1.5
