name = "nominal_variant"
variant = "nominal"

[[wire]]
net = "a"
layer = "met2"
x = 0.0
width = 0.14
