# One stage into an ideal load, for the tests of the timed paths
[[path]]
name = "one_stage"
input = "in"
endpoint = "out"
slews_ns = [0.0531329, 0.09]
loads_ff = { out = 5.0 }
