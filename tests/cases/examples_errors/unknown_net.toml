# A solved example whose value names a net the case lacks: the run must fail.
[[example]]
name = "unknown net"
document = "a test document"
section = "1.1"
case = "../documents/centred_stripline.toml"

[[example.value]]
quantity = "C"
method = "a test value"
value = "129.5"
unit = "pF/m"
entry = "ground absent"
