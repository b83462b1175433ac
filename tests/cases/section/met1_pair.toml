# Two minimum met1 wires at minimum spacing
name = "met1_pair"
description = "two met1 wires 0.14 um wide, 0.14 um apart"

[[wire]]
net = "a"
layer = "met1"
x = 0
width = 0.14

[[wire]]
net = "b"
layer = "m1"
x = 0.28
width = 0.14
