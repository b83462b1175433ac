# A solved example whose value names no matrix entry to stand beside: the reader must fail.
[[example]]
name = "no entry"
document = "a test document"
section = "1.1"
case = "../documents/centred_stripline.toml"

[[example.value]]
quantity = "C"
method = "a test value"
value = "129.5"
unit = "pF/m"
