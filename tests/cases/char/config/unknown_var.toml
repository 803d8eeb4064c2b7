[vars]
bsrep1_netlist = "build/extracted/bsrep_1_merged.spice"

[[corner]]
name = "tt_025C_0v50"
process = "tt"
vdd = 0.5
temp = 25

[[cell]]
name = "bsrep_4"
extracted = "$bsrep4_netlist"
