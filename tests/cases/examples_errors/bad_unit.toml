# An example whose value has a unit the converter does not know: the reader must fail.
[[example]]
name = "bad unit"
document = "a test document"
section = "1.1"
not_solved = "a test"

[[example.value]]
quantity = "C"
method = "a test value"
value = "26.0"
unit = "pF/in"
