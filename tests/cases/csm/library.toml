# Stages of known currents and capacitances, for the CSM extraction's tests

[[cell]]
name = "fermata__rstage"
kind = "combinational"
pins = [
  { name = "A", direction = "input" },
  { name = "Y", direction = "output" },
]
function = { Y = "!A" }
grid = "sky130_fd_sc_hd__inv_1"
stages = ["inv"]

[[cell]]
name = "fermata__capstage"
kind = "combinational"
pins = [
  { name = "A", direction = "input" },
  { name = "Y", direction = "output" },
]
function = { Y = "!A" }
grid = "sky130_fd_sc_hd__inv_1"
stages = ["inv"]

[[cell]]
name = "fermata__capstage_swapped"
kind = "combinational"
pins = [
  { name = "A", direction = "input" },
  { name = "Y", direction = "output" },
]
function = { Y = "!A" }
grid = "sky130_fd_sc_hd__inv_1"
stages = ["inv"]
