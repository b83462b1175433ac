name = "two_planes"
description = "net a on met1 and met2, net b beside it on met1"

[[wire]]
net = "a"
layer = "met1"
x = 0.0
width = 0.5

[[wire]]
net = "b"
layer = "met1"
x = 1.0
width = 0.14

[[wire]]
net = "a"
layer = "met2"
x = 0.0
width = 0.5
