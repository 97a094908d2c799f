# lclayout cells that fail before any layout is written, for the command-line tests

# no layout netlist beside this list
[ghost_1]
generator = "lclayout"
inputs = ["A"]
outputs = ["Y"]

# an nfet model that is not the kit's
[odd_1]
generator = "lclayout"
inputs = ["A"]
outputs = ["Y"]

# a placement that lclayout cannot read
[garbled_1]
generator = "lclayout"
inputs = ["A"]
outputs = ["Y"]
