name = "window_permittivity"
description = "a minimum met1 wire whose default window is filled with permittivity 7"
window_permittivity = 7

[[wire]]
net = "a"
layer = "met1"
x = 0.0
width = 0.14
