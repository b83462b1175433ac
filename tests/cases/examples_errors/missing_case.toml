# An example whose case file does not exist: the reader must fail.
[[example]]
name = "missing case"
document = "a test document"
section = "1.1"
case = "absent.toml"

[[example.value]]
quantity = "C"
method = "a test value"
value = "1.0"
unit = "pF/m"
entry = "ground strip"
