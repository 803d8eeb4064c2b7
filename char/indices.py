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
