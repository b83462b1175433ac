name = "overlap"

[[wire]]
net = "a"
layer = "met1"
x = 0.0
width = 0.5

[[wire]]
net = "b"
layer = "metal1"
x = 0.4
width = 0.5
