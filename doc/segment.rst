Shielded met3 segment
=====================

Each link4 segment is a met3 signal line of minimum width with a grounded met3
shield on each side at minimum spacing. We draw the segment on its own, at
500 um and 1 mm, extract it with Magic and turn each extraction into a
ten-section RC model for the benches.

Geometry
--------

The signal runs from A (west end) to B (east end). The shields run the full
length beside it, flush with its ends. They are drawn at the minimum width as
well, which does not change the line's figures, because Magic only couples an
edge to its nearest neighbour. A scratch run with 1.0 um shields gave the same
figures.

.. list-table::
   :header-rows: 1

   * - dimension
     - value
     - kit rule
   * - signal width
     - 0.30 um
     - met3.1, minimum width
   * - signal to shield spacing
     - 0.30 um
     - met3.2, minimum spacing
   * - shield width
     - 0.30 um
     - met3.1
   * - length
     - 500 um and 1000 um
     -

Both rules are read from the DRC section of the kit's Magic tech file
(``libs.tech/magic/sky130A.tech``), whose distances are in nm. The shields stay
under 3 um wide, so the wide-metal spacing rule met3.3d does not apply. The
generator runs Magic's full DRC on each segment and stops on any error.

Extraction
----------

Magic 8.3.629 extracts each segment in the nominal style ``ngspice()`` of the
kit's tech file. The shields are drawn as separate nets (SN and SS), so the
coupling to each shield stays apart from the capacitance to substrate.

.. list-table::
   :header-rows: 1

   * - figure
     - how Magic gives it
     - tech file values used
   * - C to each shield
     - a ``cap`` record between A and the shield, from sidewall coupling
       Csw L / (s + offset)
     - ``defaultsidewall allm3 metal3 74.0 0.40``
   * - C to substrate
     - the capacitance of node A, which is area capacitance plus the part of
       the edge fringe that the shields leave to the substrate
     - ``defaultareacap`` 12.37 aF/um2, ``defaultperimeter`` 40.99 aF/um
   * - R
     - the lumped resistance of node A from ``extract do resistance``, written
       in whole ohms
     - ``resist (allm3)/metal3 47`` (mohm per square)

Magic's fringe-halo model lets the fraction 0.6366 atan(0.02 Ca d) of an
edge's fringe reach the substrate within a distance d of the edge, with Ca the
area capacitance in aF/um2 and d in um. At the 0.30 um gap this is 0.047, so the
shields take about 95% of the line's fringe.

We tried ``extresist`` for the resistance as well. Without devices it selects
no net, and with A and B made ports it crashes (segmentation fault), so the
lumped value is used. For a straight rectangle it is exactly the sheet
resistance times L/W, apart from the rounding.

Results
-------

.. list-table::
   :header-rows: 1

   * - segment
     - R
     - C to shields
     - C to substrate
     - C total
   * - segment_500um
     - 78 ohm
     - 105.71 fF
     - 3.81 fF
     - 109.53 fF
   * - segment_1000um
     - 157 ohm
     - 211.43 fF
     - 7.60 fF
     - 219.03 fF

Per unit length this is 0.156 to 0.157 ohm/um and 219 aF/um, of which 211 aF/um is to
the two shields.

The plan quotes about 120 to 130 fF for 500 um. The drawn segment gives
110 fF, 9 to 16% less. It lies over bare substrate, while in link4 the line
crosses the met1 and met2 of the rows below. Magic couples met3 to met2 at
86.19 aF/um2 instead of 12.37, so over solid met2 the area term alone would add
about 11 fF at 500 um (over solid met1, 3.3 fF). That estimate is from the tech
file values only and was not extracted. The link4 extraction decides the
figure.

Hand calculation
----------------

For R we use the models' nominal met3 sheet resistance of 0.046 ohm/sq
(``sw_sky130_fd_pr__res_generic_m3_rs`` in
``libs.tech/combined/continuous/parameters_res_nom.spice``) and L/W. For C we
use the tech file's met3 values above with W = s = 0.30 um.

* C to shields = 2 x 74.0 aF L / (0.30 + 0.40) = 211.43 aF/um x L
* C to substrate = 12.37 W L + 40.99 x 2L x 0.6366 atan(0.02 x 12.37 x 0.30)
  + 40.99 x 2W, the last term being the two unshielded ends

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - 500 um, hand
     - 500 um, ratio
     - 1000 um, hand
     - 1000 um, ratio
   * - R
     - 5%
     - 76.67 ohm
     - 1.017
     - 153.33 ohm
     - 1.024
   * - C to shields
     - 2%
     - 105.71 fF
     - 1.000
     - 211.43 fF
     - 1.000
   * - C to substrate
     - 5%
     - 3.81 fF
     - 1.000
     - 7.60 fF
     - 1.000

The capacitances agree to about one part in a million, because the hand
calculation follows Magic's own model with the same values. It checks that the
drawing has the intended width, spacing and length, that both shields are
found, and that the extraction is read in the right units. It says nothing
about the accuracy of Magic's model against a field solver. R is 1.7% and 2.4%
above the hand value, since Magic uses 47 mohm/sq against the models' 46 and
rounds to whole ohms.

Model
-----

``benches/segment_model.py`` writes ``build/segment/segment_500um.spice`` and
``build/segment/segment_1000um.spice``, each a subcircuit of ten pi sections.
Every section carries R/10, and every node carries C/10 to VGND, except the two
end nodes, which carry C/20. The coupling to the shields and the capacitance to
substrate are lumped together, because both shields and the substrate tie to
VGND. The file's header says it is generated and gives R and the C breakdown.

.. list-table::
   :header-rows: 1

   * - port
     - meaning
   * - A
     - near end (driver)
   * - B
     - far end (receiver)
   * - VGND
     - shields and substrate

The script fails, and writes no model, when any figure is outside its limit in
the table above. The test also simulates each model in ngspice and checks
that its DC resistance and its capacitance at 1 kHz match the extraction to
0.1%.

Limits of the model
-------------------

* The extraction is nominal. The kit's low- and high-capacitance variants give
  86.7 and 101 aF/um per shield at this spacing against 105.7 nominal, so the
  high variant is not a simple upper bound here. Neither is extracted.
* R has no temperature dependence. The kit's met3 resistor has
  tc1 = 3.424e-3 /K from 30 C, so R is about 24% lower at -40 C than the model
  holds.
* The shields are ideal ground. Their own resistance and the via stacks to
  VGND at the tap columns are not modelled.

How the figures were made
-------------------------

``make segments`` runs ``benches/segment.tcl`` in batch Magic through
``layout/run.tcl`` and then ``benches/segment_model.py``, in about 2 s on one
core. ``build/venv/bin/pytest -q tests/test_segment.py`` runs the comparison
on the built files, the model checks and the ngspice run (30 tests). The
figures above are from the working tree at commit 0581f01 with the segment
generator, script and test added, before they were committed in 6294e8b.
