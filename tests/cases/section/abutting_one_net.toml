name = "abutting_one_net"

[[wire]]
net = "a"
layer = "met1"
x = 0.0
width = 0.14

[[wire]]
net = "a"
layer = "met1"
x = 0.14
width = 0.14
