# A document's example without its section: the reader must fail.
[[example]]
name = "no section"
document = "a test document"
not_solved = "a test"
