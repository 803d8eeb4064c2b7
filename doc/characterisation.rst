Characterisation and timing views
=================================

char/ writes the library's Liberty, one file a corner, and the specify delays of its Verilog
models. It simulates the netlist that sign-off simulates: the Magic extraction from
``signoff extract`` with parallel fingers merged (``make merged``), with the fixture lines of
signoff/ursa_sc.toml around the cell and the kit's combined models. Corners, netlists, fixtures
and simulator options are read from the sign-off configuration, so the two cannot drift apart.

.. list-table::
   :header-rows: 1

   * - command
     - writes
   * - ``make liberty``
     - build/lib/ursa_sc__tt_025C_0v50.lib and build/lib/ursa_sc__ss_n40C_0v50.lib
   * - ``make verilog``
     - build/verilog/CELL.v, the functional model of cells/CELL/CELL.v with a specify block
   * - ``make views``
     - copies both into lib/lib and lib/verilog, where they are committed
   * - ``python3 -m char compare A.lib B.lib``
     - the largest difference of each table between two Liberty files

Sign-off's rebuilt check compares the committed views with the ones just built.

Method
------

Each table is one ngspice process with the loads and input transitions looped in its
``.control`` block, one thread, in its own run folder under build/char/CORNER/CELL. Tables run
in parallel, one worker each. A point starts from ngspice's operating point with the input held
at one rail and then makes one straight ramp to the other. This is the stimulus that the arcs
check simulates (below). The measurements are taken from the written waveforms:

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - delay
     - input at 50% of VDD to output at 50% of VDD
   * - transition
     - output from 20% to 80% of VDD (``slew_derate_from_library`` 1)
   * - input transition
     - the ramp's 20% to 80% time, so the full ramp lasts 1/0.6 of it
   * - internal energy
     - energy from VPWR over the run, less the static power before and after the input's 50%
       point, less C VDD^2 of the load for an output that rises
   * - pin capacitance
     - charge into A over the run, over VDD, for each input edge; ``capacitance`` is their mean
   * - leakage
     - power from every source at the held operating point of each input state

The thresholds stand once in the header of each Liberty file. A point fails, and the run with
it, unless its output crosses 50% once, ends within 2% of its rail, and its supply power has
levelled out: over the last quarter of the run it may draw no more than 0.2% of the edge's
energy beyond its final power. An unsettled table runs again with four times the simulated
time, at most twice. Any ngspice error or warning voids the table, except the kit diode's
warning about its high-injection knee, which the island junctions' token area brings up.

A bootstrapped cell goes on drawing charge through its precharge devices for microseconds
after its output has settled. At ss, -40 C its fall energy reaches its final value only about
10 us after the edge. The bsrep tables therefore simulate 1.5 us (tt) and 15 us (ss) after the
ramp, plus a share for each pF of load, and the sign-off configuration holds each logic vector
and arcs run of the bsrep cells for 15 us. With the earlier 3 us, the arcs check measured
bsrep_1's energy at ss 22% under the table's, though its delays agreed.

Indices
-------

.. list-table::
   :header-rows: 1

   * - index
     - points
   * - load, both corners (pF)
     - 0.002, 0.006, 0.02, 0.06, 0.13, 0.25, 0.5, 0.94
   * - input transition, tt_025C_0v50 (ns)
     - 0.5, 1.2, 3, 8, 20, 60, 160
   * - input transition, ss_n40C_0v50 (ns)
     - 5, 12, 30, 80, 200, 500, 1300

The loads run from a bare small input (2 fF) to what a repeater meets in link4: its stated load
(bsrep_1 30 fF), one 1 mm segment and the next bsrep_4 (0.716 pF), up to two 1 mm segments and
the next bsrep_4 (0.94 pF). The input transitions span the output transitions of the three
cells over these loads: 0.64 to 152 ns at tt and 8.6 to 1207 ns at ss. rep_inv_4's own input
(2.15 pF) is not in the range, since it stands only in the comparison chains. Each table has 56
points an edge.

The specify delay of each cell is read at its reference load (bsrep_1 30 fF, bsrep_4 and
rep_inv_4 0.716 pF), with the input transition that the same cell gives at that load, found by
iterating the transition table. Nothing is extrapolated.

.. list-table::
   :header-rows: 1

   * - cell
     - specify (rise, fall)
   * - bsrep_1
     - (15.756, 40.421) ns
   * - bsrep_4
     - (29.184, 50.678) ns
   * - rep_inv_4
     - (52.945, 30.111) ns

Island junctions
----------------

Magic gives n-well only an area capacitance, so the extracted bsrep netlists miss the sidewall
junction of their capacitor islands. The cells' ``fixture`` in signoff/ursa_sc.toml adds it, as
one kit n-well diode for each island net with the drawn perimeter, and the logic and arcs
checks as well as the characteriser simulate with it. tests/test_fixture_wells.py holds the
fixture to the perimeters that the layout generators write. Without the junction the bsrep
tables come out up to 40% faster in delay, up to 54% faster in transition and up to 45% lower
in fall energy (largest differences over each table, ``char compare`` of a run with the
fixtures dropped), far beyond the 5% that the arcs check allows.

Against the arcs check
----------------------

The arcs check re-simulates one grid point of each table and the points where a table bends.
Its decks (build/signoff/ursa_sc/models/CELL/CORNER) hold the cell with its fixture, start from
the operating point with A held, and make one straight ramp, which is the characteriser's
stimulus. At all 36 compared points, delay and transition lie within 1.7% of the check's
ngspice. The check allows 5%.

.. list-table::
   :header-rows: 1

   * - cell
     - delay, tt / ss
     - transition, tt / ss
     - energy (rise plus fall), tt / ss
     - capacitance, tt / ss
   * - bsrep_1
     - 0.17 / 1.20%
     - 1.07 / 1.66%
     - 120.1 against 119.9 / 120.7 against 120.6 fJ
     - 120.6 / 109.4 fF, check 112 to 129.3 / 104.4 to 114.5 fF
   * - bsrep_4
     - 0.11 / 0.12%
     - 0.69 / 1.14%
     - 512.0 against 511.6 / 486.3 against 486.5 fJ
     - 477.1 / 431.4 fF, check 454.2 to 499.8 / 414.5 to 447.7 fF
   * - rep_inv_4
     - 0.18 / 0.11%
     - 0.53 / 0.37%
     - 313.1 against 312.6 / 297.2 against 296.6 fJ
     - 2150 / 1902 fF, check 2150 / 1900 fF

Delay and transition columns give the largest difference at any compared point. Leakage agrees
to within 0.7% in every state at both corners. Run: ``signoff run signoff/ursa_sc.toml --only
liberty,arcs,logic,rebuilt`` at e0153e9, all four checks passing.

History of the bootstrapped cells
---------------------------------

A bsrep cell stores charge on its capacitors, so its delay depends on the data before the edge.
The tables, like the arcs check, describe the edge after a hold long enough for the operating
point, which is also the first edge after a stand-by. benches/bsrep_history.py compares it with
the steady state under alternating data, at 8 ns input transition and 2 us bits at tt and
80 ns and 30 us bits at ss, into 30 fF (bsrep_1) and 0.716 pF (bsrep_4, rep_inv_4). The bits are
long enough for the supply current to settle.

.. list-table::
   :header-rows: 1

   * - cell, corner
     - rise: table / steady
     - fall: table / steady
     - steady over table, rise / fall
   * - bsrep_1, tt
     - 16.79 / 17.11 ns
     - 39.44 / 47.34 ns
     - 1.019 / 1.200
   * - bsrep_4, tt
     - 22.94 / 23.75 ns
     - 45.22 / 35.95 ns
     - 1.035 / 0.795
   * - bsrep_1, ss
     - 208.4 / 205.6 ns
     - 697.1 / 929.6 ns
     - 0.987 / 1.333
   * - bsrep_4, ss
     - 196.3 / 204.1 ns
     - 658.4 / 400.8 ns
     - 1.040 / 0.609
   * - rep_inv_4, tt and ss
     - equal within 0.03%
     - equal within 0.01%
     - 1.000 / 1.000

With a ramp input, the rising edge stays within 4% of the table. The falling edge does not:
bsrep_1 falls up to 33% slower in steady state than its table says, and bsrep_4 up to 39%
faster. The fall after a single bit high already differs from the table's (bsrep_4 at tt: 36.97
ns against 45.22 ns), so the difference comes from charge that leaks away only over a hold much
longer than a bit. A block timed with these tables is therefore off by as much for bsrep falls,
and link4's timing must rest on its transistor-level bench (``plan:bench:link4_prbs``), not on
the Liberty (``plan:model:bsrep_history``). Run: ``python3 benches/bsrep_history.py --jobs 4``
at e0153e9.

Accuracy
--------

The tables take at least 400 steps a run at reltol 1e-4 under gear, ten times tighter than the
sign-off decks. A run of both corners at 2000 steps a run moved no table entry by more than
0.51% (bsrep_1's rise energy at tt) and no delay by more than 0.07%. A tt run at 4000 steps
stopped with ngspice's timestep too small on one rep_inv_4 point, and was not pursued. Runs:
``python3 -m char liberty`` at e0153e9 with ``char.run.STEPS_PER_RUN`` set to 2000, then
``python3 -m char compare``.

Hand check of rep_inv_4
-----------------------

benches/rep_inv4_hand.py compares one delay slope and one energy of rep_inv_4 at tt_025C_0v50
with hand figures, and its test fails outside a factor of 1.5.

For the delay, the table's increase from 0.25 to 0.94 pF at 0.5 ns input transition is set
against (0.69 pF)(VDD/2)/I, where I is the current that the extracted cell drives into its
output held by a DC source (one ``op``). In weak inversion the current still grows with drain
voltage, so I is the mean of 1/I over the swing from the rail to VDD/2 (five levels).

.. list-table::
   :header-rows: 1

   * - output edge
     - I at VDD/2
     - I over the swing
     - hand
     - table
     - table over hand
   * - fall (768 n fingers)
     - 284.0 uA
     - 300.9 uA
     - 0.573 ns
     - 0.592 ns
     - 1.033
   * - rise (7 p fingers)
     - 9.71 uA
     - 11.24 uA
     - 15.35 ns
     - 17.42 ns
     - 1.135

A swapped edge would be off by a factor of about 30. The rise ratio sits above 1 because the
input's edge kicks the output 0.17 to 0.25 V past its rail through the gate-drain
capacitance, which the DC current leaves out.

For the energy, rise plus fall internal energy at the smallest load and input transition
(0.3131 pJ) is set against C VDD^2 of the capacitance that the cell switches on its own output:
the extracted wiring on Y (the input's Miller capacitance counted twice), the drain junctions
from the kit's lvt junction parameters over the swing, and the gate-drain overlap, also
counted twice. That sum is 1037.5 fF, dominated by the n side's overlap (515.1 fF) and
junctions (305.6 fF), so the hand figure is 0.2594 pJ and the table is 1.207 times it. The
short-circuit energy is at most 0.011 pJ. We take the rest to be the n device's channel charge,
which the sum leaves out; it was not computed. The capacitances read from the model files
agree with ngspice's own at VDD/2 within 0.3%. Run: ``python3 benches/rep_inv4_hand.py`` at
e0153e9.

Run time
--------

.. list-table::
   :header-rows: 1

   * - run
     - eight cores
     - two cores (``taskset -c 0,1``)
   * - ``make liberty``, both corners, six tables of 112 points
     - 11.1 s
     - 22.3 s
   * - longest table
     - 14.0 s (bsrep_1 at ss, six tables at once)
     - 10.4 s (bsrep_4 at ss, two at once)
   * - ``make verilog``
     - 0.15 s
     -

Both runs were at db15ffb, whose tables equal e0153e9's. The plan's budget for characterisation
is 10 minutes on two cores. An ngspice run must be held to one thread with ``set num_threads=1``
in its ``.control`` block: without it, two table runs on two cores took 15 s a point instead of
0.1 s.

Flops
-----

syncff_1 and sync2_1 are characterised by char/sequential.py into the same Liberty files: an
``ff`` group, a rising-edge CLK to Q arc over the same load index and the corner's transition
index, setup and hold of D on a 3 by 3 grid of D and CLK transitions, and the least CLK pulse
width high and low. Setup, hold and pulse width are the least figures at which the clock-to-Q of
the edge that shows the bit is at most 10% over its value with D long settled, found by nine
halvings from two checked ends. The arcs check holds the cell working at each figure and
disturbed 30% short of it.

Each trial starts from the operating point with the inputs held and stores a first bit with a
clock edge, as the arcs check's decks do. In the arcs check of the clean-clone CI run at 75342da,
syncff_1's clock-to-Q at ss came within 0.1% of the table: 2080 against 2078 ns on the fall
(500 ns CLK transition, 6 fF) and 7414 against 7418 ns on the rise (5 ns, 130 fF). All runs take
sign-off's ngspice start-up settings, whose HSPICE-compatible mode moved the flop tables at ss
by 2% in delay and 4% in transition.

sync2_1's setup and hold are seen at its Q a cycle later, which shows whether the first stage
resolved in time but not its push-out (review 46). ``make liberty CHAR_JOBS=2`` at 75342da,
restricted to two cores, took 115 s for both corners, most of it sync2_1.
