# Settled cases of the reader tests: cut off inside a table header
corner = "tt"

[[point]
library = "hd"
