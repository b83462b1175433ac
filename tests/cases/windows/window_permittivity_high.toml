name = "window_permittivity_high"
description = "a minimum met1 wire whose default window is filled with permittivity 15.01"
window_permittivity = 15.01

[[wire]]
net = "a"
layer = "met1"
x = 0.0
width = 0.14
