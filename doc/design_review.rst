Design review table
===================

This table follows every finding against the design, from the review of the plan and from
the work since, with the case that fails, its severity, the fix and what covers it. A check
that does not exist yet is named by its row in signoff/pending.

Findings of the plan review
---------------------------

The plan went through one review before design work. We carry its nine findings here.

.. list-table::
   :header-rows: 1
   :widths: 4 9 28 28 31

   * - #
     - severity
     - failing case
     - fix
     - covered by
   * - 1
     - high
     - Eq. 2 assumed that G enters each boost at VDD. It enters at the opposite boosted level,
       so with eta = 0.75 and alternating data G swings only between 1.4 VDD and -0.4 VDD, and
       plain eq. 2 missed the simulated step by 6 to 47%.
     - Sizing uses the charge-balance boost s = (2 eta - 1)/(2 - eta), with eta of at least
       0.75. The eq. 2 comparison takes G's starting level from the same run and CB and Cp
       from the extracted netlist over the actual swing.
     - bench bsrep_boost: rows bsrep1_eq2 (locked), bsrep1_g_high and bsrep1_g_depth, and
       the two-sided charge balance beside the simulated G levels (doc/datasheet.rst). The G
       rows pass. bsrep1_eq2 misses after extraction (finding 20), pending
       ``ursa_sc:spec:bsrep1_eq2``.
   * - 2
     - high
     - Held levels over 64-bit runs at the slow stated rates collapse through lvt leakage
       (about 1 nA/um at Vgs = 0), so a droop bound on long runs and the diode row failed on a
       correct cell, and the planted faults pointed at rows that already failed.
     - Held levels are bound only ten cell delays after an edge. Long-run levels and the diode
       current are reported, at 25 C and 125 C.
     - bench bsrep_boost (G ten cell delays after each edge, bound; G after 64 equal bits,
       reported), bench bsrep_diode (rows bsrep1_vbn_min and bsrep1_diode_current at 25 C
       and 125 C), fault small_capacitor (caught by bsrep1_g_high). The fault feedback_cut is
       not caught (finding 21), pending ``ursa_sc:faults:feedback_cut``.
   * - 3
     - high
     - The rising output edge is not bootstrapped the same way. X rises only after the weak
       lvt n-channel device of the input inverter pulls VA down against both capacitors. In a
       schematic chain at ss, -40 C an isolated 1 was lost after two segments.
     - The input inverter is sized for equal delays. Each cell has a skew row, link4 a
       narrowest-bit row on every segment end, and the charge lost per edge is reported.
     - bench bsrep_skew (row bsrep1_skew), bench bsrep_isi (rows bsrep1_isi_spread and
       bsrep1_isi_lost), bench bsrep_boost (charge lost per edge, reported). bsrep1_skew misses
       at the slow corner after extraction (finding 22), pending ``ursa_sc:spec:bsrep1_skew``.
   * - 4
     - high
     - The synchroniser's tau in weak inversion is about 2 us at ss, -40 C, 0.5 V, longer than
       the stated bit times, so the MTBF at the first stated rates came to microseconds.
     - The stated rates follow from tau and Tw at ss, -40 C with an MTBF of at least ten
       years, and are fixed before link4's specification is locked.
     - bench syncff_tau (row syncff1_tau_fit, passing at every condition, and the stated
       rates it prints), link4_prbs MTBF row. Pending: ``plan:bench:link4_prbs``.
   * - 5
     - high
     - CI could not end within 60 minutes on two cores.
     - The budget is set for two cores, one ngspice process covers a whole table, and every
       issue reports stage times on eight cores and one two-core run.
     - the two-core run of each issue's closing note.
   * - 6
     - medium
     - Capacitor density was a typical figure. At ss, -40 C, 0.35 V an inverted
       nfet_01v8_lvt gives far less in the boosted state.
     - Capacitors are sized at the worst-case density, and a cell wider than the tap reach
       carries its own taps.
     - doc/capacitor_study.rst (bench cap_density), drc of bsrep_1. See also findings 10
       and 11.
   * - 7
     - medium
     - The rule table promised nine met1 tracks a row, but the two edge tracks lie under the
       rails.
     - Seven signal tracks are listed, and the template reader checks the count.
     - tests/test_rules.py (track count and rail clearance cases). Placer part pending:
       ``plan:build:placer``.
   * - 8
     - medium
     - The placer treated everything short of optimal as an error, so a case just past a limit
       could not tell a proof of infeasibility from an exhausted limit.
     - Three outcomes in both solvers: optimal with cost, proved infeasible, undecided.
     - Pending: ``plan:build:placer``.
   * - 9
     - high
     - The KLayout deck keeps every two n-wells 1.27 um apart, and the flipped row's well
       reaches into the cell, so an island for MPC and MPD in the top half of a row fails drc
       and abutment.
     - The island sits in a band of its own, 1.27 um clear of every other well and of both
       side edges.
     - drc and abutment of bsrep_1 (signoff). The band is now set by finding 12.

Findings since the plan review
------------------------------

These came from the capacitor study and from drawing the template and bsrep_1.

.. list-table::
   :header-rows: 1
   :widths: 4 9 28 28 31

   * - #
     - severity
     - failing case
     - fix
     - covered by
   * - 10
     - high
     - The plan's capacitors are inverted nfet_01v8_lvt with the gate on the higher node. At
       ss, -40 C, 0.35 V, CB1's gate-to-body part on VBP (1.20 fF/um2) is as large as its
       coupling (1.23 fF/um2), so eta cannot exceed 0.51 however large CB1 is drawn. CB2
       alone reaches at most 0.76.
     - CB1 and CB2 are pfet_01v8_lvt capacitors whose source, drain and well sit on VA, in
       n-well islands tied to VA. The well junction then loads the driven VA and not a
       boosted node.
     - doc/capacitor_study.rst (bench cap_density), lvs of bsrep_1, bench bsrep_boost
       (pending ``plan:bench:bsrep_boost``).
   * - 11
     - high
     - A CB1 drawn as an inversion pfet in the VBP island puts the island's well junction on
       VBP. Its sidewall alone is 0.55 fF per um of island, which caps eta at 0.59 in a
       1.2 um band.
     - CB1 is an accumulation-mode pfet with its gate on VBP and its source, drain and well on
       VA, in an island tied to VA. Only MPC and MPD stay in a small VBP island.
     - doc/capacitor_study.rst (the junction figures), lvs of bsrep_1. The accumulation
       density itself is pending: ``plan:study:accumulation_capacitor``.
   * - 12
     - high
     - With the VPWR well reaching 0.19 um past the top edge, a cut in the well leaves well
       edges inside the band shared with the flipped row. Rows offset sideways then form
       necks narrower than nwell.1 (signoff abutment: nwell.1 at (2.812, 3.33) of one bsrep_1
       against (29.212, 3.33) of another).
     - The VPWR well reaches 0.42 um past the top edge, so the band shared with the flipped
       row is a legal well by itself. Every cell keeps that band at full width, and a cut
       stays below it. An island is then limited to 0.635 to 1.64 um.
     - abutment of bsrep_1 (signoff); tests/test_rules.py.
   * - 13
     - medium
     - An island nearer than 0.635 um to the VGND edge comes within 1.27 um of the island of
       the same cell mirrored in the row below.
     - The island band starts at half of nwell.2a above the VGND edge.
     - abutment of bsrep_1 (signoff).
   * - 14
     - medium
     - A one-site tap cannot enclose its n-tap by 0.18 um of well without the well spilling
       past its side edges, where it would come within 1.27 um of a neighbour's island.
     - tap_1 is two sites wide, with its taps in the middle.
     - drc and abutment of tap_1 (signoff).
   * - 15
     - medium
     - The plan let lvtn stop half its spacing short of a side edge. Beside a cell whose lvtn
       reaches the edge that leaves 0.19 um, under lvtn.2.
     - A cell's lvtn reaches the edge or stops a full spacing short.
     - tests/test_rules.py (lvtn edge gap case).
   * - 16
     - medium
     - Implant bands that reach the rails meet at a corner where taps of two rows are offset
       sideways, which breaks nsdm.1 and psdm.1.
     - Implants stop half their spacing short of both rails, and tap_1 keeps its opposite
       implant in a zone inside the cell.
     - abutment of tap_1 with the other row cells (signoff).
   * - 17
     - medium
     - A cell wider than the tap reach carries its own taps, which tie its wells to the rails,
       so it cannot also have VPB and VNB ports. signoff reports the ports as shorted.
     - bsrep_1 has the ports A, X, VPWR and VGND, and its schematic ties the bodies to the
       rails.
     - lvs of bsrep_1 (signoff).
   * - 18
     - low
     - Magic's extraction gives n-well only an area capacitance (120 aF/um2) and no sidewall,
       so the VBP island's junction is under-counted in the netlist that the benches
       simulate.
     - The VBP island holds only MPC and MPD. The layout generator writes the drawn
       perimeter of every island, and each bsrep bench hangs the kit's n-well junction
       (sky130_fd_pr__model__parasitic__diode_pd2nw) of that perimeter on VA and VBP.
     - every bsrep bench. signoff's own re-simulations still miss it:
       ``plan:model:nwell_sidewall`` (a ``tool:`` row).

Cases from the second review of the plan
----------------------------------------

These cases were found by reading the plan. Each was run on the shortest simulation that
would show it.

.. list-table::
   :header-rows: 1
   :widths: 4 9 28 28 31

   * - #
     - severity
     - failing case
     - fix
     - covered by
   * - 19
     - high
     - With A held at 1, MPD leaks into G, which drains only through MND and MNC, and MNC's
       gate is G itself. G settles above ground and X can sag, lifting the next stage's G
       further. With L = 0.35 um on MPD and MNC, a chain of three at tt, 25 C, 0.35 V sagged
       17% at the first output and lost the level at the third (``run.py held``, commit
       98e1444).
     - MPD, MND, MPC and MNC use L = 0.5 um. G still settles at 0.13 V at tt, 25 C, 0.35 V,
       but every X of the chain stays within 0.1% of VDD of its rail.
     - row bsrep1_held_level (bench bsrep_held, extracted chain of three, both corners, 0.5 V
       and 0.35 V, at most 10% of VDD).

Findings of the benches after extraction
----------------------------------------

These came from running the bsrep_1 benches on the extracted netlist, with the island
sidewalls added, at both corners and at 0.5 V and 0.35 V.

.. list-table::
   :header-rows: 1
   :widths: 4 9 28 28 31

   * - #
     - severity
     - failing case
     - fix
     - covered by
   * - 20
     - high
     - Eq. 2 in its charge-balance form, with CB and Cp taken from the extracted netlist over
       the actual swing, misses the simulated boost by 14.9 to 23.4% of the boost past the rail.
       While A moves, MND and MPD conduct together and the joined node gains or loses 1.5 to
       6.4 fC, which no capacitance accounts for. The G levels themselves still pass.
     - Open. A re-sizing study on the extracted layout (doc/bsrep_sizing.rst) found no sizing
       that holds every row. The locked bound stands.
     - row bsrep1_eq2, pending ``ursa_sc:spec:bsrep1_eq2``; figures bsrep1_charge_upper and
       bsrep1_charge_lower.
   * - 21
     - high
     - With the precharge gates on VA (fault feedback_cut), MPC and MNC leak at
       \|Vgs\| = s VDD, below threshold, so the boost drains over tens of cell delays, not a
       few. Ten cell delays after the edge G still reads 1.39 to 1.65 VDD, above the 1.35 VDD bound.
     - Open. The bound, the ten-delay point and the design are kept as they are.
     - fault feedback_cut against row bsrep1_g_high, pending ``ursa_sc:faults:feedback_cut``.
   * - 22
     - high
     - At ss, -40 C the falling output edge is -42.2% (0.5 V) and -27.4% (0.35 V) from the mean of both edges. X
       falls only after VA rises through the one-finger MPI, which now also charges the
       sidewall of the VA islands (264 um of edge). The schematic gave -23.8% and -13.6%.
     - Open, with finding 20. The one sizing found that meets the skew fails finding 24.
     - row bsrep1_skew, pending ``ursa_sc:spec:bsrep1_skew``.
   * - 23
     - medium
     - eta after extraction is 0.57 to 0.61 on the lower side and 0.72 to 0.76 on the upper side,
       below the plan's 0.75 on the lower side at every
       condition. VBN carries about 44 fF besides CB2.
     - Open, with finding 20. The G levels pass in spite of it.
     - figures bsrep1_eta_upper and bsrep1_eta_lower, pending ``plan:rule:bsrep1_eta``.
   * - 24
     - high
     - A sizing that meets the skew and eta after extraction (p20 of doc/bsrep_sizing.rst)
       lifts G to 0.19 V with A held high at tt, 25 C, 0.35 V. X sags a few percent a stage
       and the seventh stage of a chain flips (65.3% then 8.6% of VDD), while a chain of three
       reads 9.7% and passed the held row as it stood.
     - The held bench runs a chain of ten, as long as the paper's ten segments. p20 is not
       adopted.
     - row bsrep1_held_level (bench bsrep_held), the p20 levels as a case in
       tests/test_bsrep_held.py.

Findings of the review of the bsrep_4 change
--------------------------------------------

After bsrep_1 landed, the plan was changed to size bsrep_4 for its real load, and that change
went through a review of its own. Its five findings are carried here, each with the run that now covers
it. Figures of bsrep_4 are for point p34 of doc/bsrep4_sizing.rst, the drawn cell.

.. list-table::
   :header-rows: 1
   :widths: 4 9 28 28 31

   * - #
     - severity
     - failing case
     - fix
     - covered by
   * - 25
     - high
     - A cap of 200 um and eta of at least 0.75 leave no room for four times the drive. A x4
       driver with x1.5 capacitors gave a lower-side eta of 0.63 to 0.65 and G only -0.20 VDD.
     - bsrep_4 has four times bsrep_1's output devices and the shortest sizing that holds
       every rule is taken. The sweep of 35 points found p34 at 522.24 um (1088 sites). Over
       400 um, it rules out 500 um segments for link4, because staggering needs two repeater
       lengths in a segment.
     - drc, abutment, lvs, pex, lef, original and logic of bsrep_4 (signoff); rows
       bsrep4_held_level, bsrep4_g_high, bsrep4_g_depth, bsrep4_skew, bsrep4_isi_spread and
       bsrep4_isi_lost (bsrep benches into 500 um); p34 into 1 mm in doc/bsrep4_sizing.rst;
       pending ``plan:bench:bsrep4_segment_1mm``.
   * - 26
     - high
     - About 160 fF of n-well junction on bsrep_1's VA islands is in neither the schematic nor
       the extraction. With it the stage delay at ss, -40 C, 0.35 V rose from 11.1 to 18.3 us.
     - The generator writes the drawn perimeter of every island (bsrep_4: 793 um of VA and
       25 um of VBP edge) and every bench instance of a bsrep cell carries the kit's junction
       model of it. The levers were measured first: the met2 finger capacitor over the islands
       was adopted (CB2 at ss, -40 C, 0.5 V rose from 331 to 549 fF between p04 and p05), one
       island for both capacitors saves under 3 um, and CB2 in the VPWR well cannot hold eta.
     - every bsrep bench and rep_compare; doc/capacitor_study.rst (Levers for bsrep_4);
       without the junctions the upper eta of p34 rises by 0.02 and the delay falls by 23 to
       35% (doc/bsrep4_sizing.rst); ``plan:model:nwell_sidewall`` (a ``tool:`` row).
   * - 27
     - medium
     - Least energy-delay product at ss, -40 C, 0.35 V drives the sizing to half of bsrep_1,
       where skew binds, because the next input and VA scale with the cell.
     - The drive is fixed by the cell's name and the shortest cell that holds every rule is
       taken. The energy-delay product is reported.
     - rep_compare figures ``*_edp_fj_ns`` at both segment lengths.
   * - 28
     - high
     - The reference inverter was undefined. With bsrep_1's own input devices an lvt inverter
       is 1.2 to 2.3 times slower than bsrep_1, a balanced one 2.5 to 6 times faster.
     - The references are lvt inverters of the input capacitance of bsrep_1 and bsrep_4 whose
       p:n gives the least worst skew over both corners and supplies into the same segment
       (benches/rep_balance.py writes benches/rep_balanced.spice). Each comparison names its
       reference.
     - rep_compare: figures of rep_bal_1 and rep_bal_4 and the stretch rows
       bsrep4_*_ratio_bal4.
   * - 29
     - medium
     - bsrep_1 into a 500 um segment is +46.5% skewed at tt, 0.5 V, so a skew row without a
       stated load fails a correct cell.
     - Each skew row states its load: bsrep_1 into 30 fF, bsrep_4 into a 500 um segment and the
       next bsrep_4.
     - rows bsrep1_skew and bsrep4_skew; the pending row of bsrep1_skew names its load.

Findings of the bsrep_4 step
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 9 28 28 31

   * - #
     - severity
     - failing case
     - fix
     - covered by
   * - 30
     - high
     - The netlist that ``signoff extract`` writes for bsrep_4 holds 333 finger devices and
       rep_inv_4's 775. One bsrep_4 skew run took 15 to 30 minutes and a boost run 45, so the
       benches ran past signoff's 30-minute limit.
     - bsrep_1, bsrep_4 and rep_inv_4 are signed off on their extraction with identical
       fingers merged into one device with m (benches/merge_fingers.py, ``make merged``,
       ``extracted`` in the configuration). Fingers whose perimeter is shorter than their
       width (shared diffusion) merge only among themselves, because the model drops such a
       perimeter, and averaging them with others moved an inverter output by 0.59 mV.
     - tests/test_merge_fingers.py (an ngspice run of merged against unmerged within 1e-6);
       skew at tt, 0.35 V into 1 mm and boost at tt and ss, 0.5 V on the full extraction
       agree with the merged netlist to every printed digit (doc/bsrep4_sizing.rst); lvs of
       the merged netlists (signoff).
   * - 31
     - medium
     - A deck that holds both bsrep cells carries the idle one in every time step. A deck
       cannot drop it with ``.if``, because any ``.if`` makes ngspice stop on the kit's model
       files (undefined parameter rrdl).
     - Both cells stay in each bsrep deck, simulated one after the other with the idle
       input held low, and the merged netlists keep the idle half cheap. rep_compare runs
       one ngspice process for each chain from a command bench.
     - the bench times in the closing note of each step; the two-core CI run at 75342da took
       about 11.7 min for the sign-off, inside the plan's 15 min.
   * - 32
     - medium
     - rep_inv_4 balanced for the least worst chain skew takes 7 p fingers against 768 n
       fingers. A share of 64 p fingers is 5.5 times faster at tt, 0.5 V, but its skew reaches
       -27% at tt, 0.35 V.
     - The rule is kept, because it is the rule of the balanced references, and the datasheet
       states it beside every rep_inv_4 figure.
     - benches/rep_inv_share.py; rep_compare figures of rep_inv_4.
   * - 33
     - medium
     - bsrep leakage has more than one DC solution. An operating point taken after a transient
       gave 93.5 nA at ss, -40 C, 0.5 V for bsrep_4 with A low, a fresh one 0.25 pA, because the
       loops through G, VBP and VBN hold their state.
     - rep_compare solves the leakage at the start of each deck, from a fresh operating point.
     - rep_compare figures ``*_leak_low_pa`` and ``*_leak_high_pa``.
   * - 34
     - low
     - The drawn 500 um segment extracts at 109.5 fF, under the 120 to 130 fF that the plan
       quotes. It lies over bare substrate, and the model is nominal, at one temperature.
     - The link4 extraction, with the rows beneath, decides the figure.
     - doc/segment.rst, tests/test_segment.py; ``plan:model:segment_rc``.
   * - 35
     - low
     - bsrep_4 is drawn by the procedures that the fault feedback_cut patches, so the fault
       broke bsrep_4's lvs (its schematic keeps G on the precharge gates) and with it the
       fault's build.
     - The patch draws the cut only when it draws bsrep_1.
     - fault feedback_cut (its build, ``make layouts merged``, extracts both cells).
   * - 36
     - medium
     - At tt, 125 C bsrep_4's output dips below VDD/2 for about 0.55 us some 5.7 us after each
       rising input edge, and at 0.5 V G then sits at 0.256 V with VBN at +0.225 V. The
       forward-biased junctions on VBN drain the low boost and the ten leaking MPD fingers
       lift G. The extra crossings made the diode bench calibrate on a dip, and at 0.5 V its
       bit time came out negative.
     - The diode bench times each edge from its source and takes the first crossing after it.
       The design is unchanged. 125 C lies outside the stated corners, and held levels there
       are not bound yet.
     - bench bsrep_diode at 125 C (rows bsrep4_vbn_min and bsrep4_diode_current);
       ``plan:bench:bsrep_held_hot``.

Findings of the characterisation step
-------------------------------------

These came from writing the characteriser and setting its tables beside the arcs check, the
benches and a hand calculation (doc/characterisation.rst, "Characterisation and timing views").

.. list-table::
   :header-rows: 1
   :widths: 4 9 28 28 31

   * - #
     - severity
     - failing case
     - fix
     - covered by
   * - 37
     - high
     - The arcs and logic checks re-simulate the extracted netlist, which lacks the sidewall
       junction of the bsrep islands. Without it the bsrep tables come out up to 40% faster
       in delay and 45% lower in fall energy, so Liberty with the junction and the check
       without it could never agree within 5%.
     - The cells' ``fixture`` in the sign-off configuration adds one kit n-well diode an
       island net with the drawn perimeter. The characteriser reads the same fixture.
     - checks logic and arcs (both pass); tests/test_fixture_wells.py holds the fixture to
       the drawn perimeters; ``plan:model:nwell_sidewall`` for the extraction itself.
   * - 38
     - medium
     - A bsrep cell's precharge devices draw charge for about 10 us after an edge at ss,
       -40 C. A run ending when the output settles gave bsrep_4's fall energy at ss as 333 fJ
       against 384 fJ, and the arcs check's 3 us window measured bsrep_1's energy 22% under
       the table.
     - Each point must show its supply power levelled out over the last quarter of its run,
       or the table runs again four times as long, at most twice. The bsrep cells' logic and
       arcs runs are held 15 us.
     - tests/test_char.py (tail just inside and just past its bound); check arcs, energy
       items within 0.2%.
   * - 39
     - medium
     - Liberty gives a bsrep cell's edge after a hold long enough for the operating point,
       as the arcs check does. Under alternating data the fall delay is 1.20 to 1.33 times
       the table's for bsrep_1 and 0.61 to 0.80 times for bsrep_4; the rise stays within 4%.
       A block timed with these tables is off by as much.
     - None in the tables, which must match the check. link4's timing rests on its
       transistor-level bench.
     - benches/bsrep_history.py, tests/test_bsrep_history.py; ``plan:model:bsrep_history``,
       ``plan:bench:link4_prbs``.
   * - 40
     - medium
     - ngspice takes as many threads as the machine has cores unless a deck sets
       ``num_threads``. Two table runs on two cores then took 15 s a point instead of 0.1 s.
     - Every characteriser deck and the hand check's deck set ``num_threads=1``, as the
       benches do.
     - tests/test_char.py (the deck carries the line); two-core run in the characterisation
       note.
   * - 41
     - low
     - A failed tran in a ``.control`` block does not stop ngspice, which then writes the
       partial waveform, and a garbled element line is dropped with only a warning.
     - The characteriser voids a table on any error line, any "timestep too small" and any
       warning but the kit diode's known one.
     - tests/test_char.py (rejected deck, exit code, dropped element line).
   * - 42
     - low
     - The hand check of rep_inv_4's internal energy comes out 1.21 times C VDD^2 of the
       switched capacitance. The n device's channel charge is not in the hand sum.
     - None; the factor-of-1.5 test still catches a factor of two.
     - benches/rep_inv4_hand.py, tests/test_rep_inv4_hand.py.

Findings of the synchroniser step
---------------------------------

These came from sizing, drawing and characterising syncff_1 and sync2_1 and from bench
syncff_tau.

.. list-table::
   :header-rows: 1
   :widths: 4 9 28 28 31

   * - #
     - severity
     - failing case
     - fix
     - covered by
   * - 43
     - high
     - syncff_1 regenerates with tau of 3.76 us at ss, -40 C, 0.5 V, more than twice the plan's
       schematic probe. The master latch, which resolves while CLK is high, carries the open
       slave gate and the slave's input.
     - The sizing study judges levels at ff, 25 C too. Its best pair, n 6 x 1.3 um with
       p 3 x 0.42 um, is within 1.5% of the drawn pair's slave tau at ss, so the drawn pair
       stays (datasheet, "syncff_1 and sync2_1").
     - benches/syncff_sizing.py, bench syncff_tau.
   * - 44
     - medium
     - The kit's dfxtp_1 cannot be measured at ss, -40 C: its tau is about 35 of its own
       clock-to-Q delays, past the bench's run length, and at 0.35 V capture and miss alternate
       near its metastable offset. The ratio row has no figure there.
     - None yet. At tt the ratio is 1.1e-3 and 9.1e-4.
     - ``ursa_sc:spec:syncff1_tau_ratio``.
   * - 45
     - medium
     - With the configuration's gmin of 1e-15 S, dfxtp_1's clock-to-Q at ss, 0.35 V came out
       five times too long, and under sign-off's HSPICE-compatible start-up its calibration
       stopped with "timestep too small". With normal step control, capture and miss
       alternated up to 1e-5 time units from the metastable offset.
     - syncff_tau runs its own options (gmin 1e-19 S, abstol 1e-18, a fixed step of 0.02 time
       units) and its own empty ngspice start-up, so standalone and sign-off runs agree.
     - tests/test_syncff_tau.py; bench syncff_tau.
   * - 46
     - low
     - The characteriser's sync2_1 setup and hold are seen at Q a cycle later, which shows only
       whether the first stage resolved in time, and the arcs check does not simulate them
       (no allowed input sequence shows them).
     - None yet; observing the inner net MID would measure them.
     - tests/test_char_seq.py; arcs check note.
   * - 47
     - low
     - Without sign-off's HSPICE-compatible start-up, the characteriser's flop tables at ss
       came out 2% fast in delay and 4% in transition, near the 5% bound.
     - Every characteriser run writes sign-off's start-up settings to its run folder. The
       combinational tables moved by at most 1.7%.
     - check arcs (syncff_1 and sync2_1 pass).
   * - 48
     - high
     - At ff, 25 C, 0.35 V lvt p devices at L 0.35 leak as much as n devices conduct; Q sat near
       0.31 VDD.
     - All but the latch p devices at L 0.55.
     - Corner ff_025C_0v50, bench syncff_function.
   * - 49
     - medium
     - The stated rates give the first flop the whole period and one side of Tw; its
       clock-to-Q and the second flop's setup shorten it, so MTBF falls short.
     - The documents say so.
     - Datasheet and link4 plan, "Stated rates".
   * - 50
     - high
     - At ff, 25 C, 0.35 V four bsrep_4 on 1 mm sag to 0.60 VDD after a rising edge, below
       syncff_1's D threshold of 0.89 VDD; sync2_1 reads wrong bits.
     - None yet.
     - Bench slice_sync, row slice_wrong_reads (pending).
   * - 51
     - medium
     - The stated rates read as ten-year rates; syncff_tau's step of 0.5 tau at tt, 25 C,
       0.35 V gave tau 7% short and the rates 2 to 12% high.
     - Documents say what the rates are; the step is at most 0.1 tau.
     - Bench syncff_tau; "Stated rates" in both documents.
   * - 52
     - high
     - syncff_1's diffusion ran 0.205 um past a gate where a 1.0 um n finger steps to MNT's
       0.42 um (kit poly.7, 0.25 um); sign-off's decks pass it.
     - A stepping slot is 0.325 um wide.
     - tests/test_poly7.py, fault poly7_step.
   * - 53
     - medium
     - Bench slice_sync's CLK run took the first flop's held state from the operating point;
       with the slot of row 52 it settled high at tt, 25 C, 0.35 V and the run gave no value.
     - The run starts the slave's input low.
     - tests/test_slice_sync.py; bench slice_sync.
