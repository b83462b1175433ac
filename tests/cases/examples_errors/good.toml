# A small examples file: the closed-form stripline in one dielectric and on an interface, a
# solved example whose value names its entry, and one that is not solved. The documents
# tests read and run it.
[[example]]
name = "stripline"
case = "../documents/centred_stripline.toml"
closed_form = "centred stripline"
entry = "ground strip"

[[example]]
name = "stripline on an interface"
case = "../documents/centred_stripline_interface.toml"
closed_form = "centred stripline"
entry = "ground strip"

[[example]]
name = "solved with a value"
document = "a test document"
section = "1.1"
case = "../documents/centred_stripline.toml"

[[example.value]]
quantity = "C"
method = "a test value"
value = "0.1295"
unit = "fF/um"
entry = "ground strip"

[[example]]
name = "not solved"
document = "a test document"
section = "1.2"
figure = "Fig. 1"
not_solved = "its geometry is only in a figure."
summary = "a test summary"

[[example.value]]
quantity = "C_11"
method = "a test value"
value = "107.5"
printed = "107:5"
unit = "pF/m"
