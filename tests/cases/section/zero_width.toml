name = "zero_width"

[[wire]]
net = "a"
layer = "met1"
x = 0.0
width = 0.0
