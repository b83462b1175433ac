description = "a case without a name"

[[wire]]
net = "a"
layer = "met1"
x = 0.0
width = 0.14
