name = "window_permittivity_text"
description = "a window permittivity given as text"
window_permittivity = "seven"

[[wire]]
net = "a"
layer = "met1"
x = 0.0
width = 0.14
