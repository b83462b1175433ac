name = "corner_truncated"
variant = "hrhc"
truncation = 50.0

[[wire]]
net = "a"
layer = "met1"
x = 0.0
width = 0.14

[[wire]]
net = "b"
layer = "met1"
x = 0.28
width = 0.14
