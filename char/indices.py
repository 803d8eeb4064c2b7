# TABLE INDICES
# Loads run from a bare small input to two 1 mm segments (219 fF each) and the next bsrep_4
# (497 fF). Input transitions span the output transitions that these loads give at each corner.
LOADS_PF = (0.002, 0.006, 0.02, 0.06, 0.13, 0.25, 0.5, 0.94)

SLEWS_NS = {
    "tt_025C_0v50": (0.5, 1.2, 3, 8, 20, 60, 160),
    "ss_n40C_0v50": (5, 12, 30, 80, 200, 500, 1300),
}

# Simulated time after the input ramp: floor plus a share per pF of load, by cell and corner.
# The floors of the bsrep cells cover the charge that their precharge devices draw for
# microseconds after the output has settled. A point whose output or energy has not settled makes
# the table run again with four times as long, at most twice more.
SETTLE_NS = {
    ("bsrep_1", "tt_025C_0v50"): (1500, 2000),
    ("bsrep_4", "tt_025C_0v50"): (1500, 1000),
    ("rep_inv_4", "tt_025C_0v50"): (400, 4000),
    ("bsrep_1", "ss_n40C_0v50"): (15000, 30000),
    ("bsrep_4", "ss_n40C_0v50"): (15000, 10000),
    ("rep_inv_4", "ss_n40C_0v50"): (6000, 60000),
}
RETRIES = 2
LONGER = 4

# FLOPS
# Setup, hold and pulse width tables take three transitions from each corner's index. Their
# trials load Q with the least load, as the arcs check does.
CONSTRAINT_SLEWS_NS = {
    "tt_025C_0v50": (0.5, 8, 160),
    "ss_n40C_0v50": (5, 80, 1300),
}

# Time after each edge of a flop's trials for its nodes and supply to settle: floor plus a share
# per pF of Q's load. An unsettled table runs again as the combinational ones do. Half the floor
# is also how long D has settled at the passing end of a setup or hold bisection.
FLOP_SETTLE_NS = {
    ("syncff_1", "tt_025C_0v50"): (400, 5000),
    ("sync2_1", "tt_025C_0v50"): (400, 5000),
    ("syncff_1", "ss_n40C_0v50"): (4000, 60000),
    ("sync2_1", "ss_n40C_0v50"): (4000, 60000),
}
