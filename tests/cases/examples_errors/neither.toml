# An example with neither a case nor a reason it is not solved: the reader must fail.
[[example]]
name = "neither"
document = "a test document"
section = "1.1"
