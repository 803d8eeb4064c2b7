Bootstrap capacitor density
===========================

The bootstrap capacitors CB1 and CB2 of bsrep_1 are inverted
sky130_fd_pr__nfet_01v8_lvt gate capacitors with the gate on the higher node.
CB1 has its gate on VBP and its source and drain on VA. CB2 has its gate on VA
and its source and drain on VBN. Both bodies sit in the grounded substrate
(VNB). The plan sized them at about 2 fF/um2 in the boosted state (ursa-lane
architecture, section bsrep, and Design review of the architecture, finding 6).
We measured the density for one finger shape that fits the 3.33 um row,
W = 1.3 um and L = 2 um, with L = 1 um and 4 um at the worst corner.

Bias states
-----------

Before an edge each capacitor holds VDD. During the boost both plates move by
about VDD and charge sharing leaves s VDD across the capacitor.

.. list-table::
   :header-rows: 1

   * - state
     - gate
     - source and drain
     - body
   * - precharge (CB1 and CB2)
     - VDD
     - 0
     - 0
   * - CB1 boosted
     - (1 + s) VDD
     - VDD
     - 0
   * - CB2 boosted
     - 0
     - -s VDD
     - 0

In the CB1 boosted state the channel sits VDD above the substrate, so the
surface is depleted and most of the gate's capacitance goes to the body. In the
CB2 boosted state the source and drain are forward biased by s VDD.

Method
------

The bench (benches/cap_density.sp, run by benches/cap_density.py) drives the
gate and the joined source and drain from two sources and reads every terminal
current of three capacitors (L = 1, 2 and 4 um) through its own zero-volt
source. One ngspice process covers each process corner (tt at 25 C, ss at
-40 C) with gmin and abstol at 1e-15 and chgtol at 1e-20.

* Small-signal values come from AC at 1 kHz with the gate or the source and
  drain excited. Plate-to-plate is the S/D current per gate volt, gate-to-body
  the body current per gate volt, and channel-to-body the body current per
  S/D volt.
* Large-signal values come from a transient that ramps both plates together
  from the precharge state to the boosted state in 1 us and holds for 1 us.
  The charge through each terminal is integrated.
* The same charges are also obtained by integrating the small-signal
  capacitances along the path at 41 points.

The source and drain junctions get a token area of 0.001 um2. With no area at
all, BSIM4 substitutes a 1e-14 A junction, which passes about 2 nA at ss, -40 C
with 0.3 V of forward bias and swamped the CB2 charges in the first runs. The
real junctions belong to the extracted Cp and to bench bsrep_diode.

Large-signal figures
--------------------

The direct large-signal figures divide the charge through the S/D terminal
by the swing of the gate-to-channel voltage, (1 - s) VDD, and the charge
through the body terminal by the gate-to-body swing. For CB1 these overstate
the coupling. The source and drain rise by VDD against the substrate, so the
S/D terminal also carries the channel-to-body charge, which VA's driver
supplies and which never reaches VBP.

For sizing we therefore split the charge of the floating plate (VBP for CB1,
VBN for CB2) in two parts.

* Coupling is the transcapacitance from the driven plate into the floating
  plate, averaged along the path. This is CB in eta = CB/(CB + Cp).
* Floating-to-body is the rest of the floating plate's charge divided by its
  own swing. It belongs in Cp. For CB1 it is the gate-to-body part on VBP, and
  for CB2 the channel-to-body part on VBN.

Together they reproduce the floating plate's transient charge exactly. Both
kinds of figure are in the tables below.

Results
-------

All figures are in fF per um2 of drawn gate area (W L). They were made by
``python3 benches/cap_density.py`` at commit 9903434.

Small-signal, L = 2 um:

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
     - 0.41 / 0.70

Large-signal, precharge to boosted:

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
     - 3.33 / 3.93
     - 0.75 / 0.64
     - 4.75 / 6.32
     - 2.89 / 2.23
   * - tt, 25 C
     - 0.50
     - CB2
     - 0.4 / 0.6
     - 2
     - 4.34 / 5.12
     - 1.16 / 1.41
     - 3.56 / 3.00
     - 1.13 / 1.39
   * - tt, 25 C
     - 0.35
     - CB1
     - 0.4 / 0.6
     - 2
     - 2.23 / 2.58
     - 1.00 / 0.92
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
     - 0.91 / 1.21
     - 2.72 / 2.53
     - 1.26 / 1.45
   * - ss, -40 C
     - 0.35
     - CB1
     - 0.4 / 0.6
     - 2
     - **1.23** / 1.47
     - **1.21** / 1.15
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
     - 1.47 / 1.58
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
     - 1.57 / 1.71
   * - ss, -40 C
     - 0.35
     - CB1
     - 0.4 / 0.6
     - 4
     - 1.34 / 1.61
     - 1.31 / 1.24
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
     - 1.53 / 1.64

Worst case and sizing density
-----------------------------

The worst case is CB1 at ss, -40 C, 0.35 V and s = 0.4. Its coupling is
1.23 fF/um2, and the gate-to-body part it adds to VBP is 1.21 fF/um2. We size
CB1 and CB2 with 1.2 fF/um2, not the 2 fF/um2 of the plan. The terminal
figures of the same case are 1.95 fF/um2 (S/D) and 2.27 fF/um2 (body).

The length changes the density by less than 10%. At the worst case L = 1 um
gives 1.32 fF/um2 and L = 4 um gives 1.34 fF/um2, against 1.23 fF/um2 at
L = 2 um. L = 2 um sits on the boundary between two model bins (1 to 2 um and
2 to 4 um), which may cause its dip. The sizing density of 1.2 fF/um2 covers
all three lengths, so L can be chosen for layout.

The gate-to-body part limits the boost more than the area does. With no other
capacitance on VBP, eta of CB1 can be at most 1.23/(1.23 + 1.21) = 0.50 at this
corner, which gives s = 0.01 from s = (2 eta - 1)/(2 - eta). The design rule eta of
at least 0.75 therefore cannot be met by CB1 at ss, -40 C, 0.35 V, however large
it is drawn. CB2 alone reaches eta of at most 0.76 (s = 0.42), and CB1 at tt,
25 C, 0.5 V at most 0.82 (s = 0.53). This needs a decision on the capacitor before
bsrep_1 is sized.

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
     - within 1.2% (CB1) and 3.3% (CB2, s = 0.6)
     - 5%
   * - sum of the three terminal charges against the gate charge
     - below 0.01%
     - 3%
   * - plate-to-plate at Vg = 1.8 V, tt, 25 C, against Cox
     - 7.66 against 8.32 fF/um2 (0.92)
     - 0.7 to 1.4

The kit models these devices quasi-statically (trnqsmod and acnqsmod are 0),
so the model cannot show a slow channel response and the 10x slower stimulus
gives the same answer by construction. A first-order estimate of the channel's
response time, L squared over pi squared times the electron diffusivity (about
8 cm2/s at 25 C), is near 0.5 ns at L = 2 um and 2 ns at L = 4 um, short
against the edges of bsrep at these supplies.

Hand calculations:

* Plate-to-plate before the boost. toxe is 4.148 nm in every nlowvt_model bin
  of the kit's continuous model file, so Cox = 3.9 eps0/toxe = 8.32 fF/um2 and a
  1.3 um by 2 um gate holds 21.6 fF. At Vg = 1.8 V the bench gives 7.66 fF/um2
  (0.92 Cox, the rest being the effective-length and width corrections and the
  inversion-layer and poly depletion). In the precharge state at tt, 25 C,
  0.5 V it gives 5.82 fF/um2 (0.70 Cox), because the lvt device is only in
  moderate inversion at 0.5 V.
* Gate-to-body in the CB1 boosted state at tt, 25 C, 0.5 V, s = 0.4. With
  ndep = 1.7e17 cm-3 and the gate 1.7 V above flat band (vfbcv = -1 V), the
  surface potential settles near 1.35 V. The depletion layer is then 0.10 um
  deep and gives 1.02 fF/um2, and in series with Cox 0.91 fF/um2. The bench
  gives 1.00 fF/um2.
* Large-signal. The transient charges match the path integral of the
  small-signal capacitances, which is an independent second calculation of the
  same charge.

Limits of this study
--------------------

* The figures are for the schematic device only. Junctions, wiring and the
  fringe of the drawn capacitor come from extraction, as the plan requires for
  eq. 2.
* The coupling is not reciprocal in BSIM4. From the gate into the source and
  drain it is 4 to 5% larger than in the other direction at the same bias.
  We use the direction in which each capacitor couples (S/D into the gate for
  CB1, gate into S/D for CB2).
* Schematic decks that leave the S/D area of an n-channel device on VBN at
  zero see the BSIM4 1e-14 A junction described above, about 2 nA per device at
  ss, -40 C when VBN is 0.3 V below ground.
