# An example whose value is not a whole number: the reader must fail with the value's line.
[[example]]
name = "bad number"
document = "a test document"
section = "1.1"
not_solved = "a test"

[[example.value]]
quantity = "C"
method = "a test value"
value = "26.0x"
unit = "pF/m"
