name = "unknown_layer"

[[wire]]
net = "a"
layer = "met9"
x = 0.0
width = 0.5
