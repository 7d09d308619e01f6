# The timed-path set. Each path is NAME.v beside this file (module NAME), its one input port, the
# output port where it ends, two input transitions in ns (the first on the grid of the cell it
# drives, the second between two of its points), a load on every output port in fF, and RC wires
# as ladders: c_ff[0] at the driver, then each resistor with the capacitance at its far end.
# edges names the input edges a path runs, both where it is left out; a path through an RS latch
# must name it and run only the latch's asserting edge.

[[path]]
name = "inv_chain"
input = "in"
endpoint = "out"
slews_ns = [0.0531329, 0.09]
loads_ff = { out = 10.0 }

[[path]]
name = "fanout4_inv4"
input = "in"
endpoint = "y2"
slews_ns = [0.01, 0.04]
loads_ff = { y2 = 5.0, y3 = 5.0, y4 = 5.0, y5 = 5.0 }

[[path]]
name = "fanout4_inv1"
input = "in"
endpoint = "y2"
slews_ns = [0.0531329, 0.09]
loads_ff = { y2 = 5.0, y3 = 5.0, y4 = 5.0, y5 = 5.0 }

[[path]]
name = "fanout12_inv1"
input = "in"
endpoint = "y1"
slews_ns = [0.0531329, 0.09]
loads_ff = { y1 = 5.0, y2 = 5.0, y3 = 5.0, y4 = 5.0, y5 = 5.0, y6 = 5.0, y7 = 5.0, y8 = 5.0, y9 = 5.0, y10 = 5.0, y11 = 5.0, y12 = 5.0 }

[[path]]
name = "fanout16_inv1"
input = "in"
endpoint = "y1"
slews_ns = [0.0531329, 0.09]
loads_ff = { y1 = 5.0, y2 = 5.0, y3 = 5.0, y4 = 5.0, y5 = 5.0, y6 = 5.0, y7 = 5.0, y8 = 5.0, y9 = 5.0, y10 = 5.0, y11 = 5.0, y12 = 5.0, y13 = 5.0, y14 = 5.0, y15 = 5.0, y16 = 5.0 }

[[path]]
name = "fanout16_open"
input = "in"
endpoint = "g0"
slews_ns = [0.0531329, 0.09]
loads_ff = { g0 = 0.0, y1 = 5.0 }

[[path]]
name = "fanout8_net"
input = "in"
endpoint = "out"
slews_ns = [0.01, 0.04]
loads_ff = { out = 0.0 }

[[path]]
name = "fanout16_net"
input = "in"
endpoint = "out"
slews_ns = [0.01, 0.04]
loads_ff = { out = 0.0 }

[[path]]
name = "fanout8_net_wire"
input = "in"
endpoint = "out"
slews_ns = [0.01, 0.3]
loads_ff = { out = 0.0 }

[[path.wire]]
net = "r1"
r_ohm = [100.0]
c_ff = [25.0, 25.0]

[[path.wire]]
net = "r2"
r_ohm = [100.0]
c_ff = [25.0, 25.0]

[[path.wire]]
net = "r3"
r_ohm = [100.0]
c_ff = [25.0, 25.0]

[[path.wire]]
net = "r4"
r_ohm = [100.0]
c_ff = [25.0, 25.0]

[[path.wire]]
net = "r5"
r_ohm = [100.0]
c_ff = [25.0, 25.0]

[[path.wire]]
net = "r6"
r_ohm = [100.0]
c_ff = [25.0, 25.0]

[[path.wire]]
net = "r7"
r_ohm = [100.0]
c_ff = [25.0, 25.0]

[[path.wire]]
net = "r8"
r_ohm = [100.0]
c_ff = [25.0, 25.0]

[[path]]
name = "fanout12_net_wire"
input = "in"
endpoint = "out"
slews_ns = [0.01, 0.3]
loads_ff = { out = 0.0 }

[[path.wire]]
net = "r1"
r_ohm = [100.0]
c_ff = [25.0, 25.0]

[[path.wire]]
net = "r2"
r_ohm = [100.0]
c_ff = [25.0, 25.0]

[[path.wire]]
net = "r3"
r_ohm = [100.0]
c_ff = [25.0, 25.0]

[[path.wire]]
net = "r4"
r_ohm = [100.0]
c_ff = [25.0, 25.0]

[[path.wire]]
net = "r5"
r_ohm = [100.0]
c_ff = [25.0, 25.0]

[[path.wire]]
net = "r6"
r_ohm = [100.0]
c_ff = [25.0, 25.0]

[[path.wire]]
net = "r7"
r_ohm = [100.0]
c_ff = [25.0, 25.0]

[[path.wire]]
net = "r8"
r_ohm = [100.0]
c_ff = [25.0, 25.0]

[[path.wire]]
net = "r9"
r_ohm = [100.0]
c_ff = [25.0, 25.0]

[[path.wire]]
net = "r10"
r_ohm = [100.0]
c_ff = [25.0, 25.0]

[[path.wire]]
net = "r11"
r_ohm = [100.0]
c_ff = [25.0, 25.0]

[[path.wire]]
net = "r12"
r_ohm = [100.0]
c_ff = [25.0, 25.0]

[[path]]
name = "nor_nand"
input = "in"
endpoint = "out"
slews_ns = [0.0230506, 0.04]
loads_ff = { out = 10.0, y5 = 5.0 }

[[path.wire]]
net = "n2"
r_ohm = [400.0]
c_ff = [5.0, 5.0]

[[path]]
name = "nor2b"
input = "in"
endpoint = "out"
slews_ns = [0.122474, 0.2]
loads_ff = { out = 20.0 }

[[path.wire]]
net = "n1"
r_ohm = [500.0, 500.0, 500.0]
c_ff = [0.0, 10.0, 10.0, 10.0]

[[path]]
name = "rc_slow"
input = "in"
endpoint = "out"
slews_ns = [0.01, 0.04]
loads_ff = { out = 5.0 }

[[path.wire]]
net = "n1"
r_ohm = [2000.0]
c_ff = [20.0, 20.0]

[[path.wire]]
net = "n2"
r_ohm = [1000.0]
c_ff = [5.0, 5.0]

[[path.wire]]
net = "out"
r_ohm = [300.0]
c_ff = [2.5, 2.5]

[[path]]
name = "srnor_s_q_qn1"
input = "in"
endpoint = "out"
slews_ns = [0.0531329, 0.09]
loads_ff = { out = 5.0, y3 = 5.0 }
edges = ["rise"]

[[path]]
name = "srnor_s_q_qn4"
input = "in"
endpoint = "out"
slews_ns = [0.0531329, 0.09]
loads_ff = { out = 5.0, y3 = 5.0, y4 = 5.0, y5 = 5.0, y6 = 5.0 }
edges = ["rise"]

[[path]]
name = "srnor_s_qn_q1"
input = "in"
endpoint = "out"
slews_ns = [0.0531329, 0.09]
loads_ff = { out = 5.0, y3 = 5.0 }
edges = ["rise"]

[[path]]
name = "srnor_s_qn_q4"
input = "in"
endpoint = "out"
slews_ns = [0.0531329, 0.09]
loads_ff = { out = 5.0, y3 = 5.0, y4 = 5.0, y5 = 5.0, y6 = 5.0 }
edges = ["rise"]

[[path]]
name = "srnand_sn_qn_q1"
input = "in"
endpoint = "out"
slews_ns = [0.0230506, 0.04]
loads_ff = { out = 5.0, y3 = 5.0 }
edges = ["fall"]

[[path]]
name = "srnand_sn_qn_q4"
input = "in"
endpoint = "out"
slews_ns = [0.0230506, 0.04]
loads_ff = { out = 5.0, y3 = 5.0, y4 = 5.0, y5 = 5.0, y6 = 5.0 }
edges = ["fall"]

[[path]]
name = "srnand_sn_q_qn1"
input = "in"
endpoint = "out"
slews_ns = [0.0230506, 0.04]
loads_ff = { out = 5.0, y3 = 5.0 }
edges = ["fall"]

[[path]]
name = "srnand_sn_q_qn4"
input = "in"
endpoint = "out"
slews_ns = [0.0230506, 0.04]
loads_ff = { out = 5.0, y3 = 5.0, y4 = 5.0, y5 = 5.0, y6 = 5.0 }
edges = ["fall"]

[[path]]
name = "srnor2b_s_q_qn1"
input = "in"
endpoint = "out"
slews_ns = [0.122474, 0.2]
loads_ff = { out = 5.0, y3 = 5.0 }
edges = ["rise"]

[[path]]
name = "srnor2b_s_q_qn4"
input = "in"
endpoint = "out"
slews_ns = [0.122474, 0.2]
loads_ff = { out = 5.0, y3 = 5.0, y4 = 5.0, y5 = 5.0, y6 = 5.0 }
edges = ["rise"]

[[path]]
name = "srnor2b_s_qn_q1"
input = "in"
endpoint = "out"
slews_ns = [0.122474, 0.2]
loads_ff = { out = 5.0, y3 = 5.0 }
edges = ["rise"]

[[path]]
name = "srnor2b_s_qn_q4"
input = "in"
endpoint = "out"
slews_ns = [0.122474, 0.2]
loads_ff = { out = 5.0, y3 = 5.0, y4 = 5.0, y5 = 5.0, y6 = 5.0 }
edges = ["rise"]
