Bootstrap capacitor density
===========================

The bootstrap capacitors CB1 and CB2 of bsrep_1 are
sky130_fd_pr__pfet_01v8_lvt gate capacitors whose source, drain and n-well all
sit on VA, in islands tied to VA.

.. list-table::
   :header-rows: 1

   * - capacitor
     - gate
     - source, drain and n-well
     - mode
   * - CB1
     - VBP
     - VA
     - accumulation
   * - CB2
     - VBN
     - VA
     - inversion

With the body on a plate, the device is a two-terminal capacitor and the
whole gate charge couples the two plates. The island's junction to the
substrate loads the driven node VA and no boosted node. The islands sit in a
band about 1.2 um tall, so a finger is at most W = 0.85 um here and 0.64 um in
the cell's final template, and we measured L = 1, 2 and 4 um.

This bench measures the inversion-mode pfet, which is CB2 as drawn. We first
measured it for CB1 as well, in an island on VBP with its gate on VA. There the
island's junction falls on VBP, and the figures below show that it caps such a
CB1 at eta = 0.59. CB1 is therefore drawn in accumulation, gate on VBP, in the
VA island beside CB2. Its density was seen at 2.4 to 3.3 fF/um2 in a deck
outside this bench and is not yet measured here, which signoff/pending lists.

We first measured inverted sky130_fd_pr__nfet_01v8_lvt capacitors in the
grounded substrate, the form the plan named (ursa-lane architecture, section
bsrep, and Design review of the architecture, finding 6). Their figures are
kept below for comparison. They show why the design moved to the pfet.

Bias states
-----------

Before an edge each capacitor holds VDD. During the boost both plates move by
about VDD and charge sharing leaves s VDD across the capacitor.

.. list-table::
   :header-rows: 1

   * - state
     - CB1 gate (VA)
     - CB1 well (VBP)
     - CB2 gate (VBN)
     - CB2 well (VA)
   * - precharge
     - 0
     - VDD
     - 0
     - VDD
   * - boosted
     - VDD
     - (1 + s) VDD
     - -s VDD
     - 0

In both capacitors the gate-to-well voltage goes from -VDD to -s VDD, so CB1
and CB2 see the same charge. The bench gives the same coupling for both to
within 0.00001 fF/um2, and the tables list one set.

Method
------

The bench (benches/cap_density.sp, run by benches/cap_density.py) drives the
gate and the plate of each capacitor from two sources and reads every
terminal current through its own zero-volt source. For the pfet the plate
source drives the source, drain and n-well together. One ngspice process
covers each process corner (tt at 25 C, ss at -40 C) with gmin and abstol at
1e-15 and chgtol at 1e-20.

* Small-signal values come from AC at 1 kHz with the gate or the plate
  excited.
* Large-signal values come from a transient that ramps both plates together
  from the precharge state to the boosted state in 1 us and holds for 1 us.
  The charge through each terminal is integrated.
* The same charges are also obtained by integrating the small-signal
  capacitances along the path at 41 points.

The coupling is the charge the driven plate pushes into the floating plate
over the path, divided by the change of the voltage across the capacitor.
This is CB in eta = CB/(CB + Cp). The rest of the floating plate's charge,
divided by its own swing, is the floating-to-body part and belongs in Cp. For
the pfet it stays below 0.003 fF/um2 in every case, as a two-terminal device
requires.

The source and drain junctions get a token area of 0.001 um2. With no area at
all, BSIM4 substitutes a 1e-14 A junction, which passes about 2 nA at ss,
-40 C with 0.3 V of forward bias on the nfet's source and drain. On the pfet
they sit at zero bias.

Results
-------

All figures are in fF per um2 of drawn gate area (W L), W = 0.85 um. They
were made by ``python3 benches/cap_density.py`` at commit bee897e.

Small-signal, L = 2 um. Gate-to-S/D is the channel part and gate-to-well the
body part of the plate current per gate volt. The boosted values hold for
CB1 and CB2.

.. list-table::
   :header-rows: 1

   * - corner
     - VDD (V)
     - state
     - s
     - gate-to-S/D
     - gate-to-well
     - total
   * - tt, 25 C
     - 0.50
     - precharge
     -
     - 2.81
     - 0.98
     - 3.80
   * - tt, 25 C
     - 0.50
     - boosted
     - 0.4 / 0.6
     - 0.20 / 0.51
     - 1.85 / 1.68
     - 2.05 / 2.20
   * - tt, 25 C
     - 0.35
     - precharge
     -
     - 0.82
     - 1.56
     - 2.38
   * - tt, 25 C
     - 0.35
     - boosted
     - 0.4 / 0.6
     - 0.12 / 0.22
     - 1.92 / 1.84
     - 2.05 / 2.06
   * - ss, -40 C
     - 0.50
     - precharge
     -
     - 0.21
     - 1.78
     - 2.00
   * - ss, -40 C
     - 0.50
     - boosted
     - 0.4 / 0.6
     - 0.02 / 0.04
     - 2.10 / 2.00
     - 2.12 / 2.03
   * - ss, -40 C
     - 0.35
     - precharge
     -
     - 0.05
     - 1.95
     - 2.00
   * - ss, -40 C
     - 0.35
     - boosted
     - 0.4 / 0.6
     - 0.02 / 0.02
     - 2.16 / 2.09
     - 2.18 / 2.11

At ss, -40 C the lvt pfet is at most weakly inverted even at 0.5 V, so its capacitance
is the oxide in series with the depletion layer of the n-well, reached
through the body terminal.

Large-signal, precharge to boosted, CB1 and CB2. The S/D and well parts add up
to the coupling.

.. list-table::
   :header-rows: 1

   * - corner
     - VDD (V)
     - s
     - coupling, L = 1 um
     - L = 2 um
     - L = 4 um
     - S/D part, L = 2 um
     - well part, L = 2 um
   * - tt, 25 C
     - 0.50
     - 0.4
     - 2.76
     - 2.57
     - 2.54
     - 1.06
     - 1.51
   * - tt, 25 C
     - 0.50
     - 0.6
     - 3.04
     - 2.80
     - 2.77
     - 1.42
     - 1.38
   * - tt, 25 C
     - 0.35
     - 0.4
     - 2.22
     - 2.13
     - 2.11
     - 0.36
     - 1.77
   * - tt, 25 C
     - 0.35
     - 0.6
     - 2.28
     - 2.17
     - 2.15
     - 0.46
     - 1.72
   * - ss, -40 C
     - 0.50
     - 0.4
     - 2.06
     - 2.02
     - 2.00
     - 0.07
     - 1.95
   * - ss, -40 C
     - 0.50
     - 0.6
     - 2.03
     - 1.99
     - 1.97
     - 0.09
     - 1.90
   * - ss, -40 C
     - 0.35
     - 0.4
     - 2.11
     - 2.08
     - 2.06
     - 0.03
     - 2.05
   * - ss, -40 C
     - 0.35
     - 0.6
     - 2.08
     - 2.05
     - 2.03
     - 0.03
     - 2.02

Sizing density
--------------

We size CB1 and CB2 with 1.99 fF/um2. This is the worst large-signal coupling
at L = 2 um over both corners, both supplies and both values of s, found at
ss, -40 C, 0.5 V and s = 0.6. A W = 0.85 um, L = 2 um finger then holds
3.38 fF. L = 4 um gives 1.97 fF/um2 at the same point and L = 1 um 2.03 fF/um2.

N-well junction
---------------

We took the junction from the n-well to p-well diode of the kit's combined
model library, sky130_fd_pr__model__parasitic__diode_pd2nw. It is the one
n-well junction model that the library loads with the transistors, and its
area capacitance is the corner parameter sw_nw_pw_cj, so it follows the same
tt and ss corners. Despite its name, it models the well and not a p+
diffusion. Its cj, mj, pb, cjsw, mjsw and temperature coefficients equal
those of sky130_fd_pr__model__parasitic__diode_ps2nw (p-substrate to n-well)
in the kit's separate ngspice library, which the combined library does not
load. The kit's pnp models use the same values for their n-well collector.

The bench hangs two diodes of this model on the pfet plate source. One has
100 um2 of area and no perimeter, the other the same area and 100 um of
perimeter, and the perimeter part is their difference. A diode with no area
cannot be used, because the model scales its series resistance by area and
the diode then carries no current.

Small-signal, at 1 kHz:

.. list-table::
   :header-rows: 1

   * - reverse bias (V)
     - area, tt (fF/um2)
     - perimeter, tt (fF/um)
     - area, ss (fF/um2)
     - perimeter, ss (fF/um)
   * - 0.0
     - 0.090
     - 0.581
     - 0.091
     - 0.624
   * - 0.1
     - 0.083
     - 0.558
     - 0.085
     - 0.603
   * - 0.2
     - 0.078
     - 0.538
     - 0.081
     - 0.585
   * - 0.3
     - 0.073
     - 0.522
     - 0.077
     - 0.569
   * - 0.4
     - 0.070
     - 0.508
     - 0.074
     - 0.555
   * - 0.5
     - 0.067
     - 0.495
     - 0.071
     - 0.543
   * - 0.6
     - 0.064
     - 0.484
     - 0.068
     - 0.532
   * - 0.7
     - 0.062
     - 0.475
     - 0.066
     - 0.522
   * - 0.8
     - 0.060
     - 0.466
     - 0.064
     - 0.513

Large-signal, over the VBP swing of CB1 from VDD to (1 + s) VDD. The last
column is the junction per um2 of a long island 1.21 um tall (the 0.85 um
finger and 0.18 um of n-well enclosure of the p+ diffusion on each side), as
the area part plus twice the perimeter part over the height.

.. list-table::
   :header-rows: 1

   * - corner
     - VDD (V)
     - s
     - area (fF/um2)
     - perimeter (fF/um)
     - island, 1.21 um tall (fF/um2)
   * - tt, 25 C
     - 0.50
     - 0.4
     - 0.064
     - 0.485
     - 0.87
   * - tt, 25 C
     - 0.50
     - 0.6
     - 0.063
     - 0.480
     - 0.86
   * - tt, 25 C
     - 0.35
     - 0.4
     - 0.069
     - 0.506
     - 0.91
   * - tt, 25 C
     - 0.35
     - 0.6
     - 0.068
     - 0.501
     - 0.90
   * - ss, -40 C
     - 0.50
     - 0.4
     - 0.068
     - 0.533
     - 0.95
   * - ss, -40 C
     - 0.50
     - 0.6
     - 0.067
     - 0.528
     - 0.94
   * - ss, -40 C
     - 0.35
     - 0.4
     - 0.073
     - 0.553
     - 0.99
   * - ss, -40 C
     - 0.35
     - 0.6
     - 0.072
     - 0.549
     - 0.98

The well allowance for CB1 is 0.99 fF per um2 of island area on VBP
(ss, -40 C, 0.35 V, s = 0.4). Of this 0.07 fF/um2 is the bottom of the well
and 0.91 fF/um2 its two long edges, so the sidewall dominates. Each end of
an island adds 0.553 x 1.21 = 0.67 fF more. The allowance of 0.1 fF/um2 of
island area used so far covers the bottom only.

Magic's extraction rules in the kit's technology file give nwell an area
capacitance of 120 aF/um2 (0.12 fF/um2) in every extraction style and no
perimeter capacitance. A comment there notes that the value was not found in
the extraction data. An extracted netlist therefore carries about the bottom
part and misses the sidewall, which the diode model puts at 0.48 to 0.55 fF/um
over the VBP swing. We add the sidewall of the VBP island to Cp from the
figures above.

The well costs CB1 much of its coupling. Each um of island length adds at most
0.85 x 1.99 = 1.69 fF of CB1 and 2 x 0.553 + 1.21 x 0.073 = 1.19 fF of
junction on VBP, taking the worst coupling and the worst junction, both at
ss, -40 C. eta of CB1 is then at most 1.69/(1.69 + 1.19) = 0.59 before any
other Cp, which gives s = 0.13 from
s = (2 eta - 1)/(2 - eta). For eta of 0.75 from the well alone, the island
would have to be about 2.3 um tall. The junction of the CB2 island sits on
VA, which is driven, and does not enter eta.

Comparison with the nfet capacitor
----------------------------------

The nfet candidate (W = 1.3 um, gate on the higher node, source and drain on
the lower node, body in the grounded substrate) was measured by the same
bench. In the CB1 boosted state its channel sits VDD above the substrate, so
the surface is depleted and most of the gate's capacitance goes to the
substrate. The direct terminal figures also count the channel-to-body charge
that the driven plate supplies, so for this device coupling and
floating-to-body differ from the terminal figures.

Small-signal, L = 2 um. Plate-to-plate is the S/D current per gate volt,
gate-to-body the body current per gate volt, and channel-to-body the body
current per S/D volt.

.. list-table::
   :header-rows: 1

   * - corner
     - VDD (V)
     - state
     - s
     - plate-to-plate
     - gate-to-body
     - channel-to-body
   * - tt, 25 C
     - 0.50
     - precharge
     -
     - 5.82
     - 0.25
     - 1.56
   * - tt, 25 C
     - 0.50
     - CB1 boosted
     - 0.4 / 0.6
     - 1.20 / 2.14
     - 1.00 / 0.80
     - 0.34 / 0.53
   * - tt, 25 C
     - 0.50
     - CB2 boosted
     - 0.4 / 0.6
     - 2.69 / 4.37
     - 1.07 / 0.70
     - 1.00 / 1.61
   * - tt, 25 C
     - 0.35
     - precharge
     -
     - 4.09
     - 0.59
     - 1.20
   * - tt, 25 C
     - 0.35
     - CB1 boosted
     - 0.4 / 0.6
     - 0.99 / 1.49
     - 1.13 / 1.00
     - 0.32 / 0.44
   * - tt, 25 C
     - 0.35
     - CB2 boosted
     - 0.4 / 0.6
     - 1.83 / 2.85
     - 1.27 / 1.04
     - 0.72 / 1.06
   * - ss, -40 C
     - 0.50
     - precharge
     -
     - 5.39
     - 0.33
     - 1.45
   * - ss, -40 C
     - 0.50
     - CB1 boosted
     - 0.4 / 0.6
     - 0.54 / 1.06
     - 1.15 / 1.01
     - 0.21 / 0.32
   * - ss, -40 C
     - 0.50
     - CB2 boosted
     - 0.4 / 0.6
     - 1.46 / 3.27
     - 1.43 / 0.98
     - 0.65 / 1.30
   * - ss, -40 C
     - 0.35
     - precharge
     -
     - 2.89
     - 0.84
     - 0.93
   * - ss, -40 C
     - 0.35
     - CB1 boosted
     - 0.4 / 0.6
     - 0.45 / 0.67
     - 1.27 / 1.19
     - 0.20 / 0.26
   * - ss, -40 C
     - 0.35
     - CB2 boosted
     - 0.4 / 0.6
     - 0.85 / 1.60
     - 1.58 / 1.39
     - 0.41 / 0.68

Large-signal, precharge to boosted. The S/D charge is divided by the swing of
the gate-to-channel voltage, (1 - s) VDD, and the body charge by the gate
swing.

.. list-table::
   :header-rows: 1

   * - corner
     - VDD (V)
     - case
     - s
     - L (um)
     - coupling
     - floating-to-body
     - S/D charge per Vgc swing
     - body charge per gate swing
   * - tt, 25 C
     - 0.50
     - CB1
     - 0.4 / 0.6
     - 2
     - 3.32 / 3.93
     - 0.75 / 0.64
     - 4.75 / 6.32
     - 2.89 / 2.23
   * - tt, 25 C
     - 0.50
     - CB2
     - 0.4 / 0.6
     - 2
     - 4.34 / 5.12
     - 1.17 / 1.42
     - 3.56 / 3.00
     - 1.13 / 1.38
   * - tt, 25 C
     - 0.35
     - CB1
     - 0.4 / 0.6
     - 2
     - 2.23 / 2.58
     - 0.99 / 0.92
     - 3.31 / 4.36
     - 2.62 / 2.10
   * - tt, 25 C
     - 0.35
     - CB2
     - 0.4 / 0.6
     - 2
     - 2.89 / 3.45
     - 0.81 / 0.97
     - 2.35 / 1.99
     - 1.29 / 1.46
   * - ss, -40 C
     - 0.50
     - CB1
     - 0.4 / 0.6
     - 2
     - 2.35 / 2.91
     - 0.94 / 0.83
     - 3.45 / 4.80
     - 2.59 / 2.09
   * - ss, -40 C
     - 0.50
     - CB2
     - 0.4 / 0.6
     - 2
     - 3.33 / 4.34
     - 0.92 / 1.21
     - 2.72 / 2.53
     - 1.26 / 1.45
   * - ss, -40 C
     - 0.35
     - CB1
     - 0.4 / 0.6
     - 2
     - 1.23 / 1.46
     - 1.20 / 1.14
     - 1.95 / 2.64
     - 2.27 / 1.93
   * - ss, -40 C
     - 0.35
     - CB2
     - 0.4 / 0.6
     - 2
     - 1.69 / 2.19
     - 0.53 / 0.67
     - 1.34 / 1.19
     - 1.47 / 1.57
   * - ss, -40 C
     - 0.35
     - CB1
     - 0.4 / 0.6
     - 1
     - 1.32 / 1.51
     - 1.22 / 1.17
     - 2.26 / 3.01
     - 2.63 / 2.16
   * - ss, -40 C
     - 0.35
     - CB2
     - 0.4 / 0.6
     - 1
     - 1.70 / 2.11
     - 0.66 / 0.78
     - 1.26 / 0.93
     - 1.57 / 1.70
   * - ss, -40 C
     - 0.35
     - CB1
     - 0.4 / 0.6
     - 4
     - 1.33 / 1.61
     - 1.30 / 1.24
     - 2.06 / 2.82
     - 2.39 / 2.04
   * - ss, -40 C
     - 0.35
     - CB2
     - 0.4 / 0.6
     - 4
     - 1.93 / 2.50
     - 0.55 / 0.72
     - 1.56 / 1.42
     - 1.52 / 1.64

The nfet capacitors cannot meet eta of at least 0.75 at the worst corner. At
ss, -40 C, 0.35 V and s = 0.4 the coupling of the nfet CB1 is 1.23 fF/um2 and
the gate-to-body part it adds to VBP is 1.20 fF/um2. With no other
capacitance on VBP its eta is at most 1.23/(1.23 + 1.20) = 0.51, which gives
s = 0.01, however large it is drawn. The nfet CB2 reaches eta of at most
1.69/(1.69 + 0.53) = 0.76. The capacitors are therefore drawn as
pfet_01v8_lvt devices, whose inversion-mode coupling at the same point is
2.08 fF/um2 with no gate-to-body part.

Checks
------

.. list-table::
   :header-rows: 1

   * - check
     - result
     - limit
   * - AC at 100 Hz against 1 kHz, every small-signal value
     - identical
     - 3%
   * - transient edge of 10 us against 1 us, every large-signal value
     - within 0.02%
     - 3%
   * - transient charges against the path integral of small-signal values
     - within 0.6% (nfet) and 0.13% (pfet)
     - 5%
   * - sum of the three terminal charges against the gate charge
     - below 0.002%
     - 3%
   * - nfet plate-to-plate at Vg = 1.8 V, tt, 25 C, against Cox
     - 7.66 against 8.32 fF/um2 (0.92)
     - 0.7 to 1.4
   * - pfet gate capacitance at a gate 1.8 V below the well, tt, 25 C, against
       Cox
     - 7.79 against 8.16 fF/um2 (0.95)
     - 0.7 to 1.4
   * - n-well junction at zero bias against cj and cjsw, tt and ss
     - within 0.001%
     - 3%
   * - n-well junction charge, edge of 10 us against 1 us
     - within 0.02%
     - 3%

The pfet's Cox check is made at the same strong-inversion swing as the
nfet's. In the precharge state the pfet holds only 3.80 fF/um2 at tt, 25 C,
0.5 V (0.47 Cox) and 2.00 fF/um2 at ss, -40 C, 0.35 V (0.25 Cox), because it
is at most weakly inverted there, so that state cannot be held to the same
window.

The kit models these devices quasi-statically (trnqsmod and acnqsmod are 0),
so the model cannot show a slow channel response and the 10x slower stimulus
gives the same answer by construction. A first-order estimate of the channel's
response time, L squared over pi squared times the carrier diffusivity, is
below a few ns at L = 2 um, short against the edges of bsrep at these
supplies. At ss, -40 C the pfet works in depletion, where the charge comes
from the n-well through its tap and no channel has to form.

Hand calculations:

* Cox. toxe is 4.148 nm in every nlowvt_model bin and 4.23 nm in every
  plowvt_model bin of the kit's continuous model file, so Cox = 3.9 eps0/toxe
  is 8.32 and 8.16 fF/um2.
* N-well junction at zero bias. cj is sw_nw_pw_cj, 9.0e-5 F/m2 at tt and
  1.02e-4 F/m2 at ss, and cjsw is 5.822e-10 F/m scaled by sw_nw_pw_cj over
  9.0e-5. ngspice scales both from 27 C with cta = 0.00165 and ctp = 0.0008
  per K, which gives 0.0897 fF/um2 and 0.581 fF/um at tt, 25 C, and
  0.0907 fF/um2 and 0.624 fF/um at ss, -40 C. The model states a reference
  temperature of 30 C, which ngspice does not apply to this scaling. It would
  change the figures by 0.5% at -40 C.
* Gate-to-body of the nfet in the CB1 boosted state at tt, 25 C, 0.5 V,
  s = 0.4. With ndep = 1.7e17 cm-3 and the gate 1.7 V above flat band
  (vfbcv = -1 V), the surface potential settles near 1.35 V. The depletion
  layer is then 0.10 um deep and gives 1.02 fF/um2, and in series with Cox
  0.91 fF/um2. The bench gives 1.00 fF/um2.

Limits of this study
--------------------

* The figures are for the schematic device and the junction model only.
  Wiring and the fringe of the drawn capacitor come from extraction, as the
  plan requires for eq. 2. The sidewall of the island does not, as described
  under N-well junction.
* Against the figures made at commit 9903434, the nfet figures moved by up to
  0.01 fF/um2 (0.02 fF/um2 for one small-signal channel-to-body value) when
  the pfet devices were added to the same deck, with no change to the nfet
  circuit. We take this as the numerical floor of the operating points at
  ss, -40 C.
* The coupling of the nfet is not reciprocal in BSIM4. From the gate into the
  source and drain it is 4 to 5% larger than in the other direction at the
  same bias. We use the direction in which each capacitor couples.
* Schematic decks that leave the S/D area of an n-channel device on VBN at
  zero see the BSIM4 1e-14 A junction described above, about 2 nA per device
  at ss, -40 C when VBN is 0.3 V below ground.

Levers for bsrep_4
------------------

bsrep_4 needs about three times bsrep_1's bootstrap capacitance, and its
islands set most of its length. The junction of the VA islands to the
substrate loads VA by more than both capacitors. We measured three levers
that might shorten the islands or lighten VA before the capacitor type is
settled: one island for both capacitors, CB2 in the VPWR well, and finger
capacitors in metal over the gate capacitors.

The figures come from ``build/venv/bin/python benches/cap_levers.py``, run
on commit 03613e9 with the files of this section added, which were then committed in
6294e8b (26 s on one core).
The script runs its deck (benches/cap_levers.sp) once per process corner,
one corner after the other, and extracts the finger structures of
benches/cap_levers_fingers.tcl in one batch Magic run. It uses the method of
the density bench: transient charges against a 10x slower edge and against
the AC capacitances integrated along the path, at 0.5 and 0.35 V and
s = 0.4 and 0.6.

Island geometry
~~~~~~~~~~~~~~~

The script computes island outlines from template/rules.toml and the
finger and tap sizes of the island code. An island is the band from 0.635 to
1.64 um (1.005 um tall), with 0.18 um of n-well enclosure at each end, a
0.18 um well tap at both ends and between groups of at most ten fingers, and
0.27 um of diffusion space on each side of a group. At L = 2 um a finger
takes 2.28 um. The outline reproduces bsrep_1's drawn VA islands exactly
(130.911 um2 and 264.54 um of edge). Per um of island a W = 0.64 um,
L = 2 um capacitor holds 0.538 um2 of gate, or 1.07 fF/um at the sizing
density of 1.99 fF/um2.

VA island junction
~~~~~~~~~~~~~~~~~~

VA swings between 0 and VDD, so the island junction sees a reverse bias from
0 to VDD. The kit's n-well diode gives, as charge over that swing:

.. list-table::
   :header-rows: 1

   * - corner
     - VDD (V)
     - area (fF/um2)
     - sidewall (fF/um)
     - per um of island (fF/um)
   * - tt, 25 C
     - 0.50
     - 0.076
     - 0.533
     - 1.14
   * - tt, 25 C
     - 0.35
     - 0.080
     - 0.544
     - 1.17
   * - ss, -40 C
     - 0.50
     - 0.079
     - 0.579
     - 1.24
   * - ss, -40 C
     - 0.35
     - 0.082
     - 0.590
     - 1.26

The last column is both long edges plus the bottom of a 1.005 um tall
island. The sidewall thus puts more on VA per um of island (1.26 fF/um at
ss, -40 C, 0.35 V) than the capacitor couples (1.07 fF/um).

One island for both capacitors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Merging the two VA islands removes two end walls, one tap with its
enclosures and, where the finger count allows, one group.

.. list-table::
   :header-rows: 1

   * - fingers per capacitor
     - two islands, width and edge (um)
     - one island, width and edge (um)
     - edge saved (um)
     - VA junction saved (fF)
     - cell length saved (um)
   * - 27 (bsrep_1)
     - 130.26, 264.54
     - 129.72, 261.45
     - 3.09
     - 1.9 of 167.0
     - 1.81
   * - 81 (three times)
     - 388.62, 781.26
     - 387.07, 776.15
     - 5.11
     - 3.2 of 493.4
     - 2.82

The junction is taken at ss, -40 C, 0.35 V. The cell length saved includes
the 1.27 um n-well space that bsrep_1's floorplan puts before the CB1 island.
Both long edges run the whole island length, so merging saves about 1% of the
VA junction and a few um of cell. It changes no boosted node, so eta is
unchanged. The island code groups each capacitor on its own and puts no tap
between two capacitors. A merged island therefore has to group the fingers of
both together, or a run of 17 fingers would lie beyond the 15 um tap reach.

CB2 in the VPWR well
~~~~~~~~~~~~~~~~~~~~

Here CB2 is a pfet_01v8_lvt with its gate on VBN, source and drain on VA and
body on VPWR, in the p-channel band of the VPWR well (2.38 to 2.90 um, so
W = 0.52 um). Its p+ junctions into the well are those of a finger in a strip
(AS = AD = 0.0728 um2, PS = PD = 0.8 um). The deck holds the island form
(W = 0.64 um) beside it. Large-signal, precharge to boosted, in fF per um2 of
gate:

.. list-table::
   :header-rows: 1

   * - corner
     - VDD (V)
     - s
     - island form, coupling
     - VPWR well, coupling
     - VPWR well, VBN to body
     - VPWR well, added VA load
   * - tt, 25 C
     - 0.50
     - 0.4 / 0.6
     - 2.65 / 2.92
     - 0.80 / 1.00
     - 1.47 / 1.39
     - 0.64 / 0.70
   * - tt, 25 C
     - 0.35
     - 0.4 / 0.6
     - 2.16 / 2.21
     - 0.29 / 0.34
     - 1.68 / 1.65
     - 0.47 / 0.49
   * - ss, -40 C
     - 0.50
     - 0.4 / 0.6
     - 2.02 / 1.99
     - 0.05 / 0.06
     - 1.77 / 1.74
     - 0.38 / 0.38
   * - ss, -40 C
     - 0.35
     - 0.4 / 0.6
     - 2.08 / 2.05
     - 0.03 / 0.03
     - 1.90 / 1.88
     - 0.38 / 0.38

In the boosted state the source and drain sit at ground and the body at VDD.
The reverse body bias keeps the channel weak, and at ss, -40 C it does not
form at all, so the gate's charge goes to the well instead. At ss, -40 C, 0.35 V the capacitor alone bounds
eta at 0.03/(0.03 + 1.90) = 0.015. Per um of cell length (0.456 um2 of gate
per um) it adds 0.013 fF of coupling, 0.87 fF from VBN to VPWR and 0.17 fF on
VA. The island form reproduces the sizing density of 1.99 fF/um2. This form
cannot hold eta at any length, which matches finding 6 of the architecture
review.

Finger capacitors
~~~~~~~~~~~~~~~~~

Interdigitated combs of two nets were drawn at minimum width and space (li1
0.17 and 0.17 um, met1 and met2 0.14 and 0.14 um) over field and over a poly
plate, which stands for the gate below. The stacked case puts met2 fingers
over met1 fingers of the other net. Every case is drawn with 10 and 20 finger
pairs and 5 and 10 um long fingers. The mixed difference of the four keeps
only the part that grows with both, so the spines, the finger ends and the
outer fingers drop out. Figures are in fF per um2 of comb:

.. list-table::
   :header-rows: 1

   * - comb
     - coupling
     - each plate to substrate
     - each plate to poly below
   * - li1
     - 0.242
     - 0.019
     - 0.054
   * - met1
     - 0.402
     - 0.014
     - 0.025
   * - met2
     - 0.405
     - 0.010
     - 0.013
   * - met1 and met2 stacked
     - 0.874
     - 0.019
     - 0.031

Over the poly plate each plate keeps at most 0.0014 fF/um2 to the substrate.
Magic's extraction has no process corner and no bias dependence, so these
figures hold for both corners and supplies. For met1 and met2 the nominal
extraction style, which signoff also uses, gives the least sidewall coupling
of the tech file's variants at minimum space (met2 0.406 against up to
0.513 fF/um2), so it is the low end for CB.

Over the islands li1 carries the S/D stripes and gate drops, and met1 carries
VA and the boosted node on tracks 1 and 2, with X, the gate contacts, G and A
above them. met2 is free, since the cell draws none. A met2 comb over the
island band adds 0.41 fF per um of cell length (38% of the gate capacitor's
1.07 fF/um), and one over the full cell height adds up to 1.35 fF/um, less
its spines. Over the CB2 island the comb carries VA and VBN, and what lies
below is VA (S/D stripes, track 1) or VBN (gate poly, track 2). Its
capacitance to the layers below is therefore further coupling or lies within
one net. Over field each plate gets 2.4% of the coupling to the substrate.
The boosted plate therefore gains CB with almost no Cp, and eta rises. The
comb over the CB1 island carries VA and VBP, because a VBN finger over VBP's
gates would couple the two boosted nodes. At equal CB the capacitor length
scales by 1.07/(1.07 + 0.41) = 0.72 with the comb over the island band and
by about 0.44 over the full height, and the VA junction shrinks with it.

The comb closes met2 over the capacitor part of the cell to the router, and
it needs gaps at the A and X pins. Wherever a VBN or VBP finger crosses X, G,
A or a rail on met1, it adds about 0.005 to 0.008 fF per um of cell length
and crossed wire (met2 to met1 overlap of 0.134 fF/um2 over a quarter of the
comb). Unlike the island sidewall, signoff's extraction sees these
capacitors, so the eq. 2 bench measures them on the drawn cell.

Summary and recommendation
~~~~~~~~~~~~~~~~~~~~~~~~~~

Per um of cell length, worst case, against the gate capacitor in a VA island
(1.07 fF/um of coupling and 1.26 fF/um of junction on VA):

.. list-table::
   :header-rows: 1

   * - lever
     - CB gained
     - load removed or added
     - eta
     - shortens bsrep_4 at equal eta
   * - one island
     - none
     - 3.2 fF off VA once (three times bsrep_1's fingers), nothing per um
     - unchanged
     - by 2.8 um
   * - CB2 in the VPWR well
     - 0.013 fF/um
     - 0.87 fF/um on VBN, 0.17 fF/um on VA, frees CB2's island
     - bounded at 0.015
     - no
   * - met2 comb, island band
     - 0.41 fF/um
     - 0.010 fF/um from each plate to substrate
     - rises
     - yes, capacitor length x 0.72
   * - met2 comb, full height
     - up to 1.35 fF/um
     - up to 0.033 fF/um from each plate to substrate
     - rises
     - yes, down to x 0.44

We recommend keeping CB1 and CB2 as pfet_01v8_lvt gate capacitors in VA
islands and drawing a met2 comb over them, over as much of the cell height as
the floorplan leaves free of X, G and A. CB2 stays out of the VPWR well. A
single island is worth drawing only when it suits the floorplan. No bsrep_4
with a comb was drawn or simulated for this study, so the length it reaches
at eta of 0.75 is still to be found by the sizing.

Checks of the levers:

* Island outline against bsrep_1's drawn VA islands, to 0.1%.
* VA junction against the closed form of a graded junction, q = cj0 pb
  ((1 + V/pb)^(1 - m) - 1)/(1 - m), with cj0 and pb scaled to the corner's
  temperature as the simulator does, to 3%. They agree to 0.01%.
* Both CB2 forms: each terminal charge against the 10x slower edge (3%) and
  against the path integral of the AC capacitances (5%), and the terminal
  charges summing to zero.
* Finger coupling against Magic's sidewall rule, cap/(space + offset) for
  every gap of the comb (met1: 44/(0.14 + 0.25) aF/um per gap, one gap per
  0.28 um, 0.403 fF/um2), to 10%. They agree to 0.3%.
* Each plate's capacitance to what lies below against its area part (area
  capacitance times the share of the comb it covers), to 20%. The extraction
  is 5 to 14% higher, which is the fringe that the neighbouring fingers leave.

What was not run: Magic's coupling rules were not compared with a field
solver, and the kit gives no process corner for them. The CB2 forms are
schematic devices, without extracted wiring. None of the levers was drawn in
a cell.
