# An examples file cut off inside a table header: the reader must fail with file and line.
[[example]
name = "garbled"
