name = "window_permittivity_low"
description = "a minimum met1 wire whose default window is filled with permittivity 0.99"
window_permittivity = 0.99

[[wire]]
net = "a"
layer = "met1"
x = 0.0
width = 0.14
