name = "window_permittivity_and_window"
description = "a window permittivity given beside a window of the case's own"
window_permittivity = 7

[[wire]]
net = "a"
layer = "met1"
x = 0.0
width = 0.14

[[window]]
x0 = -0.14
x1 = 0.28
z0 = 1.2061
z1 = 1.8711
