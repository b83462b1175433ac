name = "touching_nets"

[[wire]]
net = "a"
layer = "met1"
x = 0.0
width = 0.14

[[wire]]
net = "b"
layer = "met1"
x = 0.14
width = 0.14
