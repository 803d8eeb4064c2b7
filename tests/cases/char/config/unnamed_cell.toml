[[corner]]
name = "tt_025C_0v50"
process = "tt"
vdd = 0.5
temp = 25

[[cell]]
extracted = "build/extracted/bsrep_1_merged.spice"
