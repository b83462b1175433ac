# Settled cases of the reader tests: a corner and no point
corner = "tt"
