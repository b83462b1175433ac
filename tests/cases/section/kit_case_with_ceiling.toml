# A case on the kit's stack that names a ceiling: the reader must fail with the file and the
# ceiling's line, since a ceiling belongs to a case with its own stack.
name = "kit_case_with_ceiling"
ceiling = 10.0

[[wire]]
net = "a"
layer = "met1"
x = 0.0
width = 0.14
