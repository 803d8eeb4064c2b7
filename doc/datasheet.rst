=========
Datasheet
=========

Every figure below was simulated by ngspice on the netlist that ``signoff extract`` takes from
the drawn layout, with the sidewall junction of every n-well island added from the kit's
model (sky130_fd_pr__model__parasitic__diode_pd2nw, with the drawn perimeter). Corners are
tt, 25 C and ss, -40 C, each at 0.5 V and 0.35 V. Every row of the sign-off also runs at ff,
25 C at both supplies; the tables give tt and ss unless they name ff. The figures were read from
the run folders under build/signoff/ursa_sc/spec.

The cells are specified from -40 C to 25 C. The kit's skewed corners are not covered. At fs the
flops fail at 25 C from 0.35 V to 0.45 V and at -40 C at 0.35 V, and the repeaters fail at
25 C, 0.35 V. At sf, -40 C, 0.35 V syncff_1 works with a clock-to-Q of 390 us, and no bit slice
has been run there. The flop figures at fs and sf come from scratch runs of the extracted
syncff_1 at 48ba2d3 in the whole-flop deck of benches/syncff_sizing.py.

The bsrep_1 figures come from ``signoff run signoff/ursa_sc.toml`` at commit f29cf06. Since
6294e8b bsrep_1 is simulated from its extraction with parallel fingers merged (``make merged``,
benches/merge_fingers.py). The runs at 6294e8b and at 2ca6b0a (clean-clone CI) gave the bsrep_1
values below again, to the digits shown, for every row we compared: skew, G levels, eta,
charge lost, G after 64 bits, eq. 2, held level, ISI spread, oxide, second edge and diode.
The run at 6294e8b stopped the diode bench at tt, 125 C, 0.5 V, so its diode rows come from the
run at 2ca6b0a. The bsrep_4, rep_inv_4 and comparison figures come from the run at 6294e8b.

bsrep_1
=======

bsrep_1 is a non-inverting bootstrapped repeater (X = A) for long wires below 0.5 V. An input
inverter drives VA, and two capacitors on VA lift VBP above VDD and push VBN below ground.
The driver gate G is joined to VBP while A is low and to VBN while A is high, so the output
inverter sees a gate drive beyond both rails. The topology follows Fig. 2 of A 0.1-0.3 V
40-123 fJ/bit/ch On-Chip Data Link With ISI-Suppressed Bootstrapped Repeaters. Sizes and
their reasons are in doc/bsrep_sizing.rst.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - notes
   * - A
     - input
     - 0 to VDD
   * - X
     - output
     - 0 to VDD, rated into 30 fF
   * - VPWR
     - supply
     - also ties the n-wells through the cell's own taps
   * - VGND
     - supply
     - also ties the substrate

The cell is 170.88 um wide (356 sites) in the 3.33 um row, 569.03 um2, and carries its own
well taps.

Supply range
------------

The stated supply range is 0.35 V to 0.5 V. G swings beyond both rails, so an oxide sees more
than VDD, and the cell must not be run above 0.6 V with the kit's 1.8 V devices. At 0.6 V the
largest voltage across any gate oxide over a boosting pattern (bench bsrep_stress, all 97
extracted devices) is 1.047 V at tt, 25 C and 1.030 V at ss, -40 C, against the 1.8 V limit of the specification.

Delays and boost
----------------

The cell is driven by a second bsrep_1 and loads 30 fF. Delays are A to X at VDD/2 in steady
state under alternating data (bench bsrep_skew). G is read ten cell delays after A's edge
(bench bsrep_boost). The low level of G is given as a depth below ground.

.. list-table::
   :header-rows: 1

   * - condition
     - rise
     - fall
     - skew
     - G high (VDD)
     - G depth (VDD)
   * - tt, 25 C, 0.5 V
     - 41.7 ns
     - 49.1 ns
     - -8.1%
     - 1.571
     - 0.426
   * - tt, 25 C, 0.35 V
     - 344.7 ns
     - 286.9 ns
     - +9.2%
     - 1.520
     - 0.437
   * - ss, -40 C, 0.5 V
     - 372.2 ns
     - 916.3 ns
     - -42.2%
     - 1.594
     - 0.404
   * - ss, -40 C, 0.35 V
     - 18.35 us
     - 32.21 us
     - -27.4%
     - 1.449
     - 0.477

The skew row (within 25% of the mean) misses at the slow corner. X falls only after VA rises
through the single-finger MPI, which also charges the sidewall of the VA islands. The row
stays open in signoff/pending.

Boosting efficiency
-------------------

bsrep_boost measures every capacitance on the joined node (G with VBP on a falling input,
G with VBN on a rising one) over the swing of the same run. A post script replays the
recorded waveform of every net on the extracted elements and plays it back in reverse.
Stored charge returns on the way back and conducted charge does not, so the stored charge of
each group of elements divided by its swing gives its capacitance. CB is every element
between VA and the joined node. Cp is the rest, split into the part on VBP or VBN, which
enters the edge at its rail, and the part on G, which enters at the other side's level.

.. list-table::
   :header-rows: 1

   * - condition
     - upper CB / Cp (fF)
     - upper eta
     - lower CB / Cp (fF)
     - lower eta
     - eq. 2 error upper / lower (%)
     - charge lost upper / lower (fC)
     - balance G high / depth (VDD)
   * - tt, 25 C, 0.5 V
     - 104.3 / 40.2
     - 0.722
     - 105.3 / 68.1
     - 0.607
     - 15.6 / 9.1
     - -6.42 / +3.35
     - 1.489 / 0.401
   * - tt, 25 C, 0.35 V
     - 96.5 / 37.6
     - 0.720
     - 87.5 / 59.6
     - 0.595
     - 6.2 / 14.9
     - -1.51 / +3.36
     - 1.500 / 0.377
   * - ss, -40 C, 0.5 V
     - 125.1 / 38.9
     - 0.763
     - 82.4 / 62.3
     - 0.569
     - 3.3 / 19.3
     - -1.62 / +5.63
     - 1.586 / 0.330
   * - ss, -40 C, 0.35 V
     - 110.3 / 35.7
     - 0.755
     - 84.1 / 53.1
     - 0.613
     - 23.4 / 15.6
     - +5.37 / +3.57
     - 1.569 / 0.388

Eq. 2 in its charge-balance form, fed with these capacitances and the levels before the
edge from the same run, predicts the level of the joined node ten cell delays after the
edge. Its error is taken as a share of the simulated boost past the rail. It misses the
locked 5% bound at every condition. The difference is the charge that the joined node gains
or loses by conduction during the edge, while MND and MPD conduct together and A moves. The
charge balance cannot see it, and it is reported as charge lost per edge (negative where the
node gains). The row stays open in signoff/pending.

The two-sided charge balance with the measured capacitances, VA swinging a full VDD and
each side entering at the other's level, gives the steady G levels in the last column. They
differ from the simulated levels by about the conducted charge over the node's capacitance:
at tt, 25 C, 0.5 V the high level by 0.08 VDD, against 6.4 fC over 144.5 fF, 0.09 VDD. The
formula and the simulation agree on the sense and the size of each boost.

Held levels
-----------

After 64 equal bits G has relaxed through leakage, as expected (bench bsrep_boost).

.. list-table::
   :header-rows: 1

   * - condition
     - G after 64 zeros (VDD)
     - G after 64 ones (VDD)
   * - tt, 25 C, 0.5 V
     - 1.520
     - -0.395
   * - tt, 25 C, 0.35 V
     - 1.132
     - -0.145
   * - ss, -40 C, 0.5 V
     - 1.594
     - -0.403
   * - ss, -40 C, 0.35 V
     - 1.439
     - -0.468

A held input leaves X within 0.11% of VDD of its rail at every stage of a chain of ten
(row bsrep1_held_level, bench bsrep_held).

Start-up after a stand-by
-------------------------

A capacitor is empty at power-up and may drain during a long stand-by. bench bsrep_standby
starts two chains from their DC operating point, one with A held low and one with A held
high, which is the state after a stand-by of any length. In that state the capacitor that
the next edge needs is charged by its precharge device, so the first edge is boosted. It
starts G from a rail instead of the other side's boosted level, so its delay differs from
the steady-state one. The second edge then runs at its steady-state delay.

.. list-table::
   :header-rows: 1

   * - condition
     - from A low: first / second
     - from A high: first / second
     - second edge ok
   * - tt, 25 C, 0.5 V
     - 0.892 / 1.081
     - 0.883 / 1.027
     - 1
   * - tt, 25 C, 0.35 V
     - 1.002 / 1.013
     - 0.857 / 1.030
     - 1
   * - ss, -40 C, 0.5 V
     - 0.902 / 1.080
     - 0.792 / 1.032
     - 1
   * - ss, -40 C, 0.35 V
     - 1.085 / 1.017
     - 0.642 / 1.022
     - 1

Ratios are to the steady-state delay of the same edge. The locked row bsrep1_second_edge
(second edge within 1.5 times the steady-state delay, X at its new rail) holds at every
condition. After power-up from 0 V the cells reach this state only once their outputs have
settled, and an edge sent sooner can be lost. The second edge after it is correct.

Intersymbol interference
------------------------

bench bsrep_isi sends runs of 4, 16 and 64 equal bits, each followed by a single opposite
bit, in both polarities, at a bit time of ten cell delays. No bit is lost at any condition.

.. list-table::
   :header-rows: 1

   * - condition
     - bit time
     - spread (UI)
     - rise / fall spread (UI)
     - lost bits
   * - tt, 25 C, 0.5 V
     - 410.0 ns
     - 0.019
     - 0.0012 / 0.0024
     - 0
   * - tt, 25 C, 0.35 V
     - 3.02 us
     - 0.025
     - 0.0045 / 0.0057
     - 0
   * - ss, -40 C, 0.5 V
     - 6.18 us
     - 0.088
     - 0.0000 / 0.0003
     - 0
   * - ss, -40 C, 0.35 V
     - 252.15 us
     - 0.054
     - 0.0000 / 0.0007
     - 0

The spread is almost all the difference between the rising and the falling delay. Within
one edge direction it stays below 0.006 UI.

Negative node and junction diode
--------------------------------

VBN goes below ground and forward-biases the n+ junctions on it: six fingers of MND and MNC,
1.4625 um2 and 12.65 um of perimeter in the extracted netlist. bench bsrep_diode reports the
most negative VBN over a pattern of alternating bits and runs of 64, and the current of the
kit's sky130_fd_pr__diode_pw2nd_05v5 of that area and perimeter, simulated alone at that
voltage.

.. list-table::
   :header-rows: 1

   * - condition
     - VBN min, 25 C (V)
     - diode, 25 C (fA)
     - VBN min, 125 C (V)
     - diode, 125 C (fA)
   * - tt, 0.5 V
     - -0.311
     - 7.16e+04
     - -0.316
     - 2.49e+08
   * - tt, 0.35 V
     - -0.210
     - 3.37e+03
     - -0.194
     - 1.58e+07
   * - ss, 0.5 V
     - -0.295
     - 4.4e+04
     - -0.289
     - 1.36e+08
   * - ss, 0.35 V
     - -0.207
     - 3.05e+03
     - -0.174
     - 9.99e+06

The deepest forward bias is about 0.6 VDD. At 25 C it falls on the edge where A falls, when
MND's gate couples VBN down before VA rises. The kit's diode card gives no sidewall emission
coefficient, so ngspice scales the sidewall saturation current to 125 C with an emission
coefficient of 1 while the forward slope uses the card's 1.29. The 125 C figures are as
ngspice gives them. These figures are for steady operation, from the third bit on. The first
falling edge after a long hold with A low drives VBN deeper.

Checks against a second calculation
-----------------------------------

- Eq. 2 against an ideal run: ideal capacitors of the values measured at tt, 25 C, 0.5 V
  (CB 104.27 fF, 16.24 fF on VBP, 23.98 fF on G, G entering at -0.2106 V) joined by an ideal
  switch reach the level that the charge balance predicts within 0.1%. Twice the capacitance
  on G moves it by more than 3% (tests/test_bsrep_boost.py).
- The replay against ideal elements: capacitors, a resistor between the two joined nets and
  a leak to ground give back each capacitance and the leaked charge within 0.1%
  (tests/test_bsrep_boost.py).
- The G level against the charge-balance formula: the table of boosting efficiency above.
- The diode current against Is exp(V/(n Vt)) with Is = js area + jsw perimeter and n from
  the kit's model card, at tt, 25 C and 0.3 V: agreement to 6 ppm, where leaving out the
  card's reference temperature alone would be a factor of 1.8 (tests/test_bsrep_diode.py).

bsrep_4
=======

bsrep_4 is the repeater that link4 places on every segment. It has bsrep_1's topology and
ports, four times its output devices (MNO 4 x 1.3/0.35 um, MPO 4 x 0.42/0.52 um), and
capacitors, pre-drivers and input inverter sized so that every design rule holds into a
500 um shielded segment and the next bsrep_4 at both corners and supplies. Sizes, the sweep and
the reasons are in doc/bsrep4_sizing.rst (point p34). A met2 finger capacitor lies over both
VA islands.

The cell is 522.24 um wide (1088 sites), 1739.1 um2, and carries its own well taps. Its input
takes 497.5 fF (charge into A over a full swing, tt, 25 C, 0.5 V), about four times bsrep_1's
126.8 fF. Staggering needs two repeater lengths inside one segment, so a cell over 400 um rules
out 500 um segments, and link4 will use 1 mm.

bsrep_4 and rep_inv_4 are signed off on their extraction with parallel fingers merged into one
device with m. The full extraction of bsrep_4 (333 devices) gave the same skew and boost
figures to every printed digit where both were run (doc/bsrep4_sizing.rst).

Delays and boost into 500 um
----------------------------

The cell is driven by a bsrep_4 through a 500 um segment and drives a 500 um segment into the
next bsrep_4 (benches bsrep_skew and bsrep_boost). Delays are A to X at VDD/2 in steady state.

.. list-table::
   :header-rows: 1

   * - condition
     - rise
     - fall
     - skew
     - G high (VDD)
     - G depth (VDD)
     - eta upper / lower
     - eq. 2 error
   * - tt, 25 C, 0.5 V
     - 36.9 ns
     - 33.7 ns
     - +4.6%
     - 1.603
     - 0.650
     - 0.753 / 0.787
     - 8.2%
   * - tt, 25 C, 0.35 V
     - 327.7 ns
     - 201.4 ns
     - +23.9%
     - 1.646
     - 0.615
     - 0.759 / 0.771
     - 10.1%
   * - ss, -40 C, 0.5 V
     - 219.9 ns
     - 358.7 ns
     - -24.0%
     - 1.698
     - 0.603
     - 0.785 / 0.755
     - 11.5%
   * - ss, -40 C, 0.35 V
     - 13.69 us
     - 13.61 us
     - +0.3%
     - 1.667
     - 0.657
     - 0.783 / 0.775
     - 6.0%

Skew, the G rows and eta hold at every condition, with small margins: the skew is 1.1 points
inside its bound at tt, 25 C, 0.35 V and 1.0 point at ss, -40 C, 0.5 V. Eq. 2 misses its
locked 5% at every condition. As in bsrep_1, the joined nodes gain 2.1 to 21.3 fC by
conduction while A moves, which the charge balance cannot see. The row stays open in
signoff/pending.

Other rows of bsrep_4
---------------------

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - bound
   * - held level, chain of ten joined by 500 um segments
     - at most 0.68% of VDD (tt, 25 C, 0.35 V)
     - 10%
   * - ISI spread at ten cell delays a bit
     - 0.011, 0.051, 0.050 and 0.001 UI, no lost bit
     - 0.3 UI, none lost
   * - second edge after a stand-by
     - correct at every condition
     - correct (locked)
   * - largest oxide voltage at 0.6 V
     - 1.130 V (tt, 25 C), 1.118 V (ss, -40 C)
     - 1.8 V (locked)
   * - most negative VBN, 25 C
     - -0.389, -0.258, -0.387 and -0.258 V
     - reported (locked)
   * - kit diode current there, 25 C
     - 1.30e6, 2.52e4, 1.21e6 and 2.48e4 fA
     - reported (locked)

Conditions run in the order tt 0.5 V, tt 0.35 V, ss 0.5 V, ss 0.35 V. At 125 C the bench
gives -0.394 V and 2.54e9 fA (tt, 0.5 V), -0.262 V and 1.30e8 fA (tt, 0.35 V), -0.373 V and
1.58e9 fA (ss, 0.5 V) and -0.253 V and 1.05e8 fA (ss, 0.35 V). At tt, 125 C X dips below VDD/2
for about 0.55 us some 5.7 us after each rising input edge, and at 0.5 V G then sits at 0.256 V
with VBN at +0.225 V. The forward-biased junctions on VBN drain the low boost, and the ten
leaking MPD fingers lift G. 125 C is outside the stated corners, and the held levels there
stay open in signoff/pending. The bench times every edge from the source's edge, so the dips
do not enter its bit time.

Into the 1 mm segment, a scratch run of the same cell holds every design rule, with the skew
0.8 points inside its bound at tt, 25 C, 0.35 V (doc/bsrep4_sizing.rst).

rep_inv_4
=========

rep_inv_4 is a plain lvt inverter (Y = !A) with the 1088 sites of bsrep_4, the repeater a
designer could draw in the same area. Its devices fill the cell: 768 n fingers of
1.33/0.35 um and 7 p fingers of 0.52/0.35 um, with 19 tap columns. The p:n share is the one of
least worst skew in a schematic chain into a 500 um segment and the next rep_inv_4 at both
corners and supplies (``python3 benches/rep_inv_share.py`` at commit 6294e8b), which gives
+7.4, -8.4, +2.2 and -3.2% skew. At equal width the lvt p device carries 7 to 93 times the
current of the n device, so the balance needs very few p fingers. A share of 64 p fingers is
5.5 times faster at tt, 25 C, 0.5 V, but its skew reaches -27% at tt, 25 C, 0.35 V. Its input
gate area is 358 um2, so each stage drives mostly the next stage's input.

Repeater comparison
===================

bench rep_compare runs chains of four stages of each repeater, every stage into the segment RC
and the next stage's input, and measures stage 3 (A of stage 3 to A of stage 4 at VDD/2).
Each repeater's bit time is ten of its own slower stage delays from a calibration run. The
energy is VDD times the charge that stage 3 draws from its own supply per transition. The
references are:

- rep_inv_4, the plain inverter of bsrep_4's area (above),
- rep_bal_1 and rep_bal_4, lvt inverters (L 0.35 um) of the input capacitance of bsrep_1
  (126.8 fF) and bsrep_4 (497.5 fF), whose p:n gives the least worst skew over both corners
  and supplies into the 500 um segment (benches/rep_balanced.spice, p:n 0.008 and 0.005),
- sky130_fd_sc_hd__inv_4, extracted from the kit's layout by ``signoff extract``.

Slower-edge stage delay and energy per transition into the 500 um segment:

.. list-table::
   :header-rows: 1

   * - repeater
     - tt 0.5 V
     - tt 0.35 V
     - ss 0.5 V
     - ss 0.35 V
     - energy, tt 0.5 V
   * - bsrep_1
     - 78.9 ns
     - 563 ns
     - 1.04 us
     - 39.3 us
     - 75.2 fJ
   * - rep_bal_1
     - 48.7 ns
     - 285 ns
     - 1.10 us
     - 33.3 us
     - 36.5 fJ
   * - bsrep_4
     - 38.3 ns
     - 331 ns
     - 353 ns
     - 13.8 us
     - 235 fJ
   * - rep_bal_4
     - 56.8 ns
     - 282 ns
     - 931 ns
     - 22.6 us
     - 102 fJ
   * - rep_inv_4
     - 80.6 ns
     - 379 ns
     - 1.58 us
     - 40.9 us
     - 420 fJ
   * - sky130_fd_sc_hd__inv_4
     - 6.73 us
     - 302 us
     - 19.1 ms
     - 4.3 s
     - 15.3 fJ

Into the 1 mm segment:

.. list-table::
   :header-rows: 1

   * - repeater
     - tt 0.5 V
     - tt 0.35 V
     - ss 0.5 V
     - ss 0.35 V
     - energy, tt 0.5 V
   * - bsrep_1
     - 112 ns
     - 698 ns
     - 1.10 us
     - 42.6 us
     - 88.9 fJ
   * - rep_bal_1
     - 68.0 ns
     - 403 ns
     - 1.57 us
     - 48.3 us
     - 50.3 fJ
   * - bsrep_4
     - 43.9 ns
     - 355 ns
     - 363 ns
     - 14.4 us
     - 249 fJ
   * - rep_bal_4
     - 65.3 ns
     - 325 ns
     - 1.08 us
     - 26.5 us
     - 116 fJ
   * - rep_inv_4
     - 83.7 ns
     - 394 ns
     - 1.64 us
     - 42.5 us
     - 434 fJ
   * - sky130_fd_sc_hd__inv_4
     - 12.8 us
     - 572 us
     - 36.1 ms
     - 8.2 s
     - 29.0 fJ

bsrep_4 against the references (ratios of the rows above, 500 um / 1 mm):

.. list-table::
   :header-rows: 1

   * - ratio
     - tt 0.5 V
     - tt 0.35 V
     - ss 0.5 V
     - ss 0.35 V
   * - delay over rep_bal_4
     - 0.67 / 0.67
     - 1.17 / 1.09
     - 0.38 / 0.34
     - 0.61 / 0.54
   * - energy over rep_bal_4
     - 2.30 / 2.15
     - 2.32 / 2.16
     - 2.43 / 2.24
     - 2.49 / 2.28
   * - delay over rep_inv_4
     - 0.48 / 0.52
     - 0.87 / 0.90
     - 0.22 / 0.22
     - 0.34 / 0.34
   * - energy over rep_inv_4
     - 0.56 / 0.57
     - 0.56 / 0.57
     - 0.58 / 0.59
     - 0.59 / 0.60

Where bsrep_4 loses:

- It is slower than the balanced inverter of its input capacitance at tt, 25 C, 0.35 V, by 17%
  into 500 um and 9% into 1 mm. Its rising edge runs through the unboosted lvt n devices of
  the input inverter and MND, which are weakest against the p devices there.
- It costs 2.2 to 2.5 times the balanced inverter's energy per transition at every condition,
  and 1.4 to 2.7 times its energy-delay product at tt, 25 C (9.0 against 5.8 pJ ns into
  500 um at 0.5 V). The capacitors, VA's island junctions and the precharge of both boosted
  nodes are paid on every edge.
- It costs 2.1 to 15 times the energy of the kit's inv_4, which is slower by two to six orders
  of magnitude, because its hvt and standard-threshold devices are far below threshold at these
  supplies. At ss, -40 C, 0.35 V an inv_4 edge takes seconds and most of its energy per bit is
  leakage.

bsrep_4 is faster than rep_inv_4 at every condition and uses 0.56 to 0.60 of its energy. The
filled plain inverter loads each stage with the 358 um2 gate of the next one.

Leakage per cell, with the input low / high, at tt, 25 C, 0.5 V: bsrep_4 205 pA / 5.3 nA,
rep_inv_4 460 pA / 5.6 nA, rep_bal_4 149 pA / 1.6 nA, bsrep_1 50 pA / 1.2 nA, inv_4
0.10 pA / 0.007 pA. At ss, -40 C every lvt cell leaks under 1 pA. The bsrep cells hold more than
one DC state, so rep_compare takes the leakage from a fresh operating point at the start of
each run.

The energy per transition was checked once against C VDD^2: inv_4 into 500 um at tt, 25 C,
0.5 V draws 15.26 fJ per transition against half of (109.5 fF segment + 6.93 fF input) times
0.25 V^2, 14.56 fJ, a ratio of 1.05 (tests/test_rep_compare.py).

Timing views
============

lib/lib holds one Liberty file a corner (ursa_sc__tt_025C_0v50, ursa_sc__ss_n40C_0v50) and
lib/verilog the Verilog models, whose specify delays come from the typical one. Their
thresholds, indices and checks are in the note "Characterisation and timing views". The bsrep
tables describe the edge after a long hold; under alternating data the fall delay differs
from them by up to 39% (same note, "History of the bootstrapped cells"). The tables assume a
straight ramp at A. Driven through a segment, bsrep_4's rising delay exceeds the table's for
the same input transition, so a path through segments timed from the Liberty is optimistic.

.. list-table::
   :header-rows: 1

   * - cell
     - input capacitance, tt / ss
     - leakage with A low, tt / ss
     - leakage with A high, tt / ss
     - specify at tt (rise, fall)
   * - bsrep_1
     - 120.6 / 109.4 fF
     - 25.1 / 0.027 pW
     - 574.7 / 0.033 pW
     - 15.756, 40.421 ns into 30 fF
   * - bsrep_4
     - 477.1 / 431.4 fF
     - 102.6 / 0.107 pW
     - 2640 / 0.140 pW
     - 29.184, 50.678 ns into 0.716 pF
   * - rep_inv_4
     - 2150 / 1902 fF
     - 230.0 / 0.498 pW
     - 2816 / 0.138 pW
     - 52.945, 30.111 ns into 0.716 pF

These figures are read from the Liberty files that ``make liberty`` wrote at e0153e9. The
arcs check of ``signoff run signoff/ursa_sc.toml --only liberty,arcs,logic,rebuilt`` at the
same commit re-simulated every leakage within 0.7% and every input capacitance inside the
range of its own runs or within 0.2% of it. The specify delays are interpolated from the tables.

The flops' figures come from the Liberty files of 75342da. Their specify block is read with CLK
and D driven by bsrep_1 and Q into 30 fF.

.. list-table::
   :header-rows: 1

   * - cell
     - CLK / D capacitance, tt / ss
     - leakage, tt / ss
     - specify at tt: CLK to Q (rise, fall), setup, hold
     - least CLK pulse at tt, high / low
   * - syncff_1
     - 3.98 / 3.49 fF, 3.15 / 2.73 fF
     - 850 / 0.052 pW
     - 86.0, 93.3 ns; 31.5 ns; 19.8 ns
     - 42.3 / 65.5 ns
   * - sync2_1
     - 12.6 / 11.7 fF, 3.18 / 2.73 fF
     - 1697 / 0.104 pW
     - 87.6, 94.9 ns; 22.5 ns; 8.7 ns
     - 43.0 / 66.2 ns

sync2_1's setup and hold are seen at its Q a cycle later, so they show whether the first stage
resolved in time, not its push-out (note "Characterisation and timing views", "Flops").

syncff_1 and sync2_1
====================

syncff_1 is a static master-slave flop, Q = D at the rising edge of CLK, with its own clock
inverters. Both latches close through clocked inverters, and the slave's pair drives only its
own feedback and a separate output inverter. sync2_1 holds two syncff_1 in one cell, the first's
Q on the second's D.

Each latch pair is n 2 x 1.0 um at L 0.55 against one 0.42 um p finger at L 0.35. Every other
device keeps its width and is drawn at L 0.55, n and p alike. An lvt p device at L 0.35 leaks
about as much at Vgs = 0 as an lvt n device conducts at Vgs = VDD at ff, 25 C, 0.35 V, so only
the latch pairs, whose tau depends on it, keep that length. L 0.5 is avoided because it lies on
the boundary of two of the kit's model bins.

The sizing study (benches/syncff_sizing.py) applies one pair sizing to both latches at tt, ss
and ff, 25 C, and keeps the sizings whose slave trip point lies within 0.25 VDD of mid-rail at
tt and ss, 0.5 V and whose latches split by at least 0.8 VDD at every condition. The drawn pair
is the pick of the grid of lengths. The grid of widths picks n 6 x 1.3 um with p 3 x 0.42 um,
all at L 0.35, whose slave tau at ss, -40 C (2.71 us at 0.5 V, 41.7 us at 0.35 V) is 1.5% below
the drawn pair's (2.75 and 42.4 us) with four times the n width. The pair of the first study (n
2 x 1.3 um at L 0.5 with p 4 x 0.42 um) does not split at ff, 25 C, 0.35 V.

Each flop carries a well tap at its right edge. syncff_1 is 39 sites wide (18.72 um, 62.34 um2)
and sync2_1 78 sites (37.44 um, 124.68 um2), against 7.36 x 2.72 um (20.02 um2) for the kit's
dfxtp_1 in its own row. A flop is wider than the 15 um tap reach, so two of them side by side
between a row's taps would leave diffusion out of reach.

Both cells pass drc, abutment, lvs, pex, lef, original, logic, liberty and arcs in ``signoff
run``, and the kit's poly.7, which sign-off's decks leave out, in tests/test_poly7.py. The fault
that swaps the D and CLK pin labels of syncff_1 in the layout is caught by lvs.

Function
--------

Bench syncff_function clocks both flops with D moved at every falling CLK edge, through single
bits and runs of up to five, and reads Q just before each rising edge, with a half period of
1 ms and each Q into 5 fF. No sample is wrong at any condition, and Q lies within 0.25% of its
rail at ff, 25 C, 0.35 V and within 0.04% elsewhere (rows: no wrong sample, within 10%).

In a bit slice
--------------

Bench slice_sync drives four bsrep_4, each into a 1 mm segment, into two sync2_1 whose CLK comes
from an ideal source at twice the data rate through a bsrep_1, all extracted, each Q into 5 fF.
The pattern is a long low, eight ones, eight zeros and single and double bits. A run of the line
alone finds where its end sags lowest inside runs of ones and rises highest inside runs of zeros,
past each edge's peak and a guard of three of the first flop's clock-to-Q delays. In a second run
one flop's CLK rises at the first of those moments after every source edge and the other's at
the second, and each sync2_1 output is read two CLK rises after its sample. The bench runs the
stated ss rate (415 b/s at 0.35 V, 6.32 kb/s at 0.5 V) at every corner, and the stated tt rate
(84.9 and 606 kb/s) also at tt and ff, 25 C. It also sweeps D at DC with CLK low and gives the D
level at which the first master's input node crosses VDD/2.

.. list-table::
   :header-rows: 1

   * - condition
     - wrong reads
     - lowest high
     - highest low
     - D threshold
   * - tt, 25 C, 0.5 V
     - 0 of 192
     - 0.9996 VDD
     - 0.0000 VDD
     - 0.608 VDD
   * - tt, 25 C, 0.35 V
     - 0 of 176
     - 0.993 VDD
     - 0.0003 VDD
     - 0.708 VDD
   * - ss, -40 C, 0.5 V
     - 0 of 96
     - 1.000 VDD
     - 0.0000 VDD
     - 0.487 VDD
   * - ss, -40 C, 0.35 V
     - 0 of 100
     - 1.000 VDD
     - 0.0000 VDD
     - 0.486 VDD
   * - ff, 25 C, 0.5 V
     - 0 of 192
     - 0.995 VDD
     - 0.0001 VDD
     - 0.693 VDD
   * - ff, 25 C, 0.35 V
     - 6 of 188
     - 0.597 VDD
     - 0.003 VDD
     - 0.894 VDD

At ff, 25 C, 0.35 V the row slice_wrong_reads fails (``ursa_sc:spec:slice_wrong_reads``): four
reads at 415 b/s and two at 84.9 kb/s take a 1 as 0, with D at 0.60 to 0.72 VDD at the CLK edge.
After a rising edge that follows a long low, G of each bsrep_4 climbs from its boosted low towards
its held level by MPD's leakage, and each stage's output sags while G passes, more at each stage.
The end of the line sags lowest about 50 us after the source edge at 415 b/s, and 4.1 bits after
it at 84.9 kb/s, inside a run of ones. The D threshold comes from the lvt p devices, which at that
corner conduct far more than the n devices beside them.

The figures above come from ``signoff run signoff/ursa_sc.toml --only spec`` on the tree of
1674bc2 with the stated rates of this datasheet set in bench slice_sync. Scratch runs on the tree
of 7a56ea1 use the kit's library sections and ngspice's own start-up in place of sign-off's model
set-up and start-up settings. At ff, 25 C, 0.35 V they show G of each stage climbing from about -0.7 VDD to a held
0.69 VDD and the sag growing stage by stage (0.97, 0.94, 0.88 and 0.56 VDD at the four segment
ends, 48 us after the edge), and a DC sweep of the schematic syncff_1 gives a D threshold of 0.897
VDD, against 0.894 VDD for the extracted cell in sign-off. At ff, -40 C, 0.35 V, which is not a
sign-off corner, the line and two sync2_1 read every bit at 447 b/s, with a lowest high of 0.9965
VDD; at 94.4 kb/s, with CLK high for about 2.4 us at the flop, the first flop did not take a held
high D in six clock periods, so the bench runs only the ss rate at -40 C.

Metastability
-------------

Bench syncff_tau sweeps the data-to-clock offset of each flop, fits clock-to-Q in the region
where it grows logarithmically to t = t0 + tau ln(Tw / |offset - offset0|), and checks the fit
against a bisection run that measures the resolution time at offsets falling by decades from
the metastable one. Figures are the larger of D rising and D falling.

.. list-table::
   :header-rows: 1

   * - condition
     - syncff_1 tau
     - syncff_1 Tw
     - fit against bisection
     - tau over C/gm
     - dfxtp_1 tau
     - dfxtp_1 Tw
   * - tt, 25 C, 0.5 V
     - 29.9 ns
     - 4.18 ns
     - 0.39%
     - 0.68
     - 27.5 us
     - 40.5 ns
   * - tt, 25 C, 0.35 V
     - 217 ns
     - 143 ns
     - 0.50%
     - 0.69
     - 283 us
     - 7.14 us
   * - ss, -40 C, 0.5 V
     - 3.77 us
     - 49.4 ns
     - 0.45%
     - 0.90
     - not measured
     -
   * - ss, -40 C, 0.35 V
     - 59.8 us
     - 5.05 us
     - 0.15%
     - 0.61
     - not measured
     -
   * - ff, 25 C, 0.5 V
     - 7.80 ns
     - 3.04 ns
     - 0.15%
     - 0.65
     - 2.95 us
     - 5.85 ns
   * - ff, 25 C, 0.35 V
     - 92.1 ns
     - 75.3 ns
     - 6.23%
     - 0.85
     - 28.4 us
     - 445 ns

The bench's longest time step is 0.02 of a flop's clock-to-Q. That is at most 0.1 tau, but at
tt, 25 C, 0.35 V with D falling, where it is 0.103 tau. Before the poly.7 slot (layout of
3b65dad), a run at a quarter of that step gave tau within 0.6% and the stated rates within 1.2%,
while Tw moved by up to 22%.
A step of 0.018 of clock-to-Q (``signoff run signoff/ursa_sc.toml --only spec`` on the tree of
1674bc2) moved tau at ff, 25 C, 0.35 V by +3.7% and its fit against bisection to 6.9%, and there
the rising bisection of dfxtp_1 did not bracket its metastable offset, so that row gave no value.

The locked row syncff1_tau_fit (at most 10%) holds at every condition. The bisection delays at
ss, -40 C, 0.5 V, with D rising, are 12.5, 21.0, 29.7 and 38.4 us at offsets of 1, 1e-1, 1e-2
and 1e-3 of the largest fitted offset. The kit's dfxtp_1 uses standard-threshold devices, so at
0.5 V it regenerates about a thousand times slower (tau ratio 1.1e-3 at tt, 0.5 V, 7.6e-4 at tt,
0.35 V, and 2.6e-3 and 3.2e-3 at ff). At ss, -40 C its tau is about 35 of its own clock-to-Q
delays, past the bench's run length, so it is not measured there and the row syncff1_tau_ratio
stays open at ss (``ursa_sc:spec:syncff1_tau_ratio``).

The hand check compares the fitted tau with the growth time of the master pair's linearised
two-port at its trip point, whose admittance is read quasi-statically. It holds its factor of 1.5
at four conditions and misses at ss, 0.35 V and ff, 0.5 V, where the fitted tau is 0.61 and 0.65
of it (``ursa_sc:spec:syncff1_tau_gm``). The slave's input hangs on M2 through the
transmission gate, whose p device is at L 0.55. The quasi-static admittance counts all of the
slave input's capacitance, which the regeneration sees only through the gate.

Stated rates
------------

With the receive clock at twice the data rate and one clock period of resolution for each stage
after the first, MTBF = exp(T/tau) / (Tw fclk fdata). This takes the whole clock period as
resolution time and one side of the window. The first flop's clock-to-Q and the second flop's
setup come out of that period, so at these rates the MTBF is far shorter than ten years, and they
are not rates for reliable operation. The data rates at which that formula gives an MTBF of ten
years, from the larger tau and the larger Tw of the drawn syncff_1:

.. list-table::
   :header-rows: 1

   * - condition
     - sync2_1
     - with a third stage
   * - ss, -40 C, 0.5 V
     - 6.32 kb/s
     - 11.9 kb/s
   * - ss, -40 C, 0.35 V
     - 0.415 kb/s
     - 0.782 kb/s
   * - tt, 25 C, 0.5 V
     - 606 kb/s
     - 1157 kb/s
   * - tt, 25 C, 0.35 V
     - 84.9 kb/s
     - 162 kb/s

The rates at ss, -40 C are the ones that link4's specification takes. Tw came out far below the
plan's estimate of two tau, which lifts the rates, and tau came out more than twice the plan's
schematic probe at ss, which lowers them.

The figures in this section come from the clean-clone CI run at 1674bc2 (``signoff run
signoff/ursa_sc.toml`` under ``make check``), but those of runs named above with their own trees
and the sizing study's taus, which come from ``python3 benches/syncff_sizing.py sweep`` (widths
grid, on the tree of 75342da) and ``python3 benches/syncff_sizing.py sweep --grid lengths`` (at
976b354). Bench syncff_tau prints the rates
through benches/syncff_rates.py.
