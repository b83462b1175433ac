# set-up with no corner table
models = "models.spice"
spinit = "spinit"
netlists = "{cell}.spice"
[library.hd]
name = "esker_hd"
prefix = "demo_"
lef = "cells.lef"
kit.tt = "kit.lib"
[cell.inv_2]
inputs = ["A"]
outputs = { Y = "(!A)" }
