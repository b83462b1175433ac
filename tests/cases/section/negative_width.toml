name = "negative_width"

[[wire]]
net = "a"
layer = "met1"
x = 0.0
width = 0.5

[[wire]]
net = "b"
layer = "met1"
x = 1.0
width = -0.14
