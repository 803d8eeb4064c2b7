[[corner]]
name = "tt_025C_0v50"
process = "tt"
temp = 25
