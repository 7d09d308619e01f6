# Stand-in gates of known parameters for tests/gate_decks.rs

[[cell]]
name = "t_delay_rc"
kind = "combinational"
pins = [
  { name = "A", direction = "input" },
  { name = "B", direction = "input" },
  { name = "Y", direction = "output" },
]
function = { Y = "!(A|B)" }
grid = "sky130_fd_sc_hd__nor2_1"
stages = ["nor2"]
feedback = "B"

[[cell]]
name = "t_linear"
kind = "combinational"
pins = [
  { name = "A", direction = "input" },
  { name = "B", direction = "input" },
  { name = "Y", direction = "output" },
]
function = { Y = "!(A|B)" }
grid = "sky130_fd_sc_hd__nor2_1"
stages = ["nor2"]
feedback = "B"

[[cell]]
name = "t_stuck"
kind = "combinational"
pins = [
  { name = "A", direction = "input" },
  { name = "B", direction = "input" },
  { name = "Y", direction = "output" },
]
function = { Y = "!(A|B)" }
grid = "sky130_fd_sc_hd__nor2_1"
stages = ["nor2"]
feedback = "B"
