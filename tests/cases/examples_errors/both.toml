# An example that names a case and a reason it is not solved: the reader must fail.
[[example]]
name = "both"
document = "a test document"
section = "1.1"
case = "../documents/centred_stripline.toml"
not_solved = "no reason"
