name = "unknown_key"
thickness = 0.36

[[wire]]
net = "a"
layer = "met1"
x = 0.0
width = 0.14
