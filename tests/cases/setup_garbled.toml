# deliberately broken set-up: an unclosed table header
models = "models.spice"
[corner.tt
process = "tt"
