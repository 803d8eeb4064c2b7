=========
Datasheet
=========

Every figure below was simulated by ngspice on the netlist that ``signoff extract`` takes from
the drawn layout, with the sidewall junction of every n-well island added from the kit's
model (sky130_fd_pr__model__parasitic__diode_pd2nw, with the drawn perimeter). They come from
``signoff run signoff/ursa_sc.toml`` at commit f29cf06, and were read from the run folders
under build/signoff/ursa_sc/spec. Corners are tt, 25 C and ss, -40 C, each at 0.5 V and
0.35 V.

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
condition.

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
ngspice gives them.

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
