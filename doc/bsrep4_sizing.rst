==============
bsrep_4 sizing
==============

bsrep_4 is the repeater that link4 places on every segment. It has the topology of bsrep_1
(doc/bsrep_sizing.rst) with four times its output drive, and it is sized for its real load: X
drives a 500 um shielded met3 segment and then the input of the next bsrep_4. The chosen cell is
522.24 um long (1088 sites) with an area of 1739.1 um2, and it holds every design rule of the
plan at tt, 25 C and ss, -40 C, at 0.5 V and 0.35 V. The locked eq. 2 bound of 5% is missed at
every condition.

Staggering needs two repeater lengths inside one segment, so a cell over 400 um rules out
500 um segments, and link4 will take 1 mm. The chosen point was therefore run into the 1 mm
segment as well (last section), where every design rule still holds.

Devices
=======

Schematic ``cells/bsrep_4/bsrep_4.spice``, generator ``cells/bsrep_4/bsrep_4.tcl``. All devices are
lvt, W and L are per finger in um, and m is the finger count.

====== ================== ====== ===== ==== ========================================
name   d g s b            W      L     m    notes
====== ================== ====== ===== ==== ========================================
MPI    VA A VPWR VPWR     0.47   0.35  5    spread over the input groups
MNI    VA A VGND VGND     1.3    0.35  130  four groups of 32 or 33, well taps between
CB1    VA VBP VA VA       0.64   2     57   VA island, met2 fingers above
CB2    VA VBN VA VA       0.64   2     108  VA island, met2 fingers above
MPD    G A VBP VBP        0.5    0.5   10   VBP island
MND    G A VBN VGND       1.3    0.5   10   substrate tap on its left
MPC    VBP G VPWR VBP     0.5    0.5   2    VBP island
MNC    VBN G VGND VGND    1.3    0.5   3
MPO    X G VPWR VPWR      0.42   0.52  4    row beside MNO
MNO    X G VGND VGND      1.3    0.35  4
====== ================== ====== ===== ==== ========================================

MNO and MPO are exactly four times bsrep_1's output devices.

Layout
======

The floorplan is bsrep_1's, drawn by the shared procedures in ``layout/bsrep.tcl``. bsrep_4
needs four additions, each switched on by its sizes so that bsrep_1 comes out unchanged:

- The input inverter is split into groups of at most 40 n fingers, with a pair of well taps
  between groups. A single row of more than 40 fingers breaks LU.2.
- Several p fingers of another length than the n fingers cannot share their output stripes,
  so the MPO row starts where the MNO row ends and each of its output stripes comes down in li
  to the X track.
- A substrate tap stands left of MND, because MND and MNC sit in the cut of the VPWR well and
  are otherwise more than 15 um from a tap.
- Horizontal met2 fingers at minimum width and space lie over both VA islands, alternating
  between VA (spine at the island's first tap) and VBN or VBP (spine at the last capacitor gate).
  Over the CB2 island they stop below y = 2.5 um, clear of the A wire on met1 track 6. Over the
  CB1 island they reach y = 3.05 um.

The met2 fingers are the finger-capacitor lever of the plan. Between points p04 and p05 of the
sweep, which differ only by them, CB2 at ss, -40 C, 0.5 V rose from 331 to 549 fF. The sidewall
rule of the met2 comb (0.405 fF/um2 over 260 um by 2.1 um of CB2 island) gives 221 fF for the
same increase. The extraction also gives them about 23 fF from VBN to ground. The other two
levers were not tried. One island for both capacitors saves less than 3 um, and CB2
in the VPWR well cannot hold eta at ss (capacitor lever study).

The generator writes ``build/gds/bsrep_4_wells.spice``, the sidewall junctions of the islands
(793 um of VA island edge, 25 um of VBP island edge), which every bench adds to each bsrep_4.

bsrep_1 is drawn by ``cells/bsrep_1/bsrep_1.tcl`` from the same procedures. Its GDS was compared
with the one built before the move by a KLayout XOR of every layer (no difference, same labels
and bounding box), and its LEF and junction file differ only in the generator named on their
first line.

Benches
=======

Every point of the sweep ran three benches with the island junctions of every bsrep_4 instance
and the extracted model of the 500 um segment (78 ohm, 109.5 fF, ten sections) from the segment
step. A bsrep_4 drives A through a segment, and X drives a segment into a third bsrep_4 whose
X drives a further segment. The decks are scratch copies of the bsrep_1 benches of commit
0581f01, changed for this load and not committed, run by ``signoff sim`` at both corners and
both supplies:

- skew: delays of the fourth rising and falling input edge at a bit time of twenty delays.
- boost with its post script: G ten cell delays after each edge, eta from the replayed
  extracted capacitances over the actual swing, eq. 2 in its charge-balance form, and charge
  lost per edge. We also give eta from the simulated G levels, eta = (2 s + 1)/(s + 2).
- held: a chain of ten, each stage into its segment, with the input held high and low.

The extracted bsrep_4 has about 300 finger devices, and a single skew run took more than ten
minutes. For the sweep, fingers with equal nets, model, W and L were merged into one device
with m, with junction area and perimeter summed and shared out over m. On the first point the
merged netlist gave the skew at tt, 25 C, 0.35 V as 401.56 and 339.25 ns (+8.41%), and the full
extraction gave the same figures. The chosen point was run again on the full extraction (table
below).

Chosen point
============

Point p34, from the merged extraction. Delays are A to X at 50%. G is in units of VDD. The cell
and the benches that hold both cells were committed in 6294e8b, and ``signoff run`` there gives
the same figures (doc/datasheet.rst).

============== ======== ======== ======= ======= ======= ============ ============ ========== ========= ======
condition      rise     fall     skew    G high  G depth eta upper /  eta from G   eq. 2      charge    held
               (ns)     (ns)     (%)                     lower        upper/lower  error (%)  lost (fC) (%)
============== ======== ======== ======= ======= ======= ============ ============ ========== ========= ======
tt 25 C 0.50   36.9     33.7     +4.6    1.603   0.650   .753 / .787  .847 / .868  8.2 / 4.3  -11.9 /   0.044
                                                                                              -12.2
tt 25 C 0.35   327.7    201.4    +23.9   1.646   0.615   .759 / .771  .866 / .853  10.1 / 6.7 -10.6 /   0.68
                                                                                              -10.7
ss -40 C 0.50  219.9    358.7    -24.0   1.698   0.603   .785 / .755  .888 / .848  11.5 / 4.3 -21.3 /   0.00004
                                                                                              -9.3
ss -40 C 0.35  13687    13613    +0.3    1.667   0.657   .783 / .775  .875 / .871  6.0 / 1.3  -6.9 /    0.002
                                                                                              -2.1
============== ======== ======== ======= ======= ======= ============ ============ ========== ========= ======

Every design rule holds: skew within 25% of the mean, G at least 1.35 VDD and at least
0.35 VDD below ground ten cell delays after each edge, eta at least 0.75 on both sides from the
extracted capacitances, and X within 10% of VDD of its rail along the held chain. The margins
are small. The skew sits 1.1 points inside the bound at tt, 25 C, 0.35 V and 1.0 point at ss,
-40 C, 0.5 V, and eta is 0.753 on the upper side at tt, 25 C, 0.5 V and 0.755 on the lower
side at ss, -40 C, 0.5 V.

Eq. 2 misses its locked 5% on the upper side at every condition and on the lower side at tt,
25 C, 0.35 V. As in bsrep_1, the joined node gains charge by conduction while A moves (the
charge-lost column, negative where gained), which the charge balance cannot see.

The capacitances behind eta were checked against the simulated levels. The two-sided charge
balance with the measured capacitances gives G at 1.551 VDD and 0.682 VDD below ground at tt,
25 C, 0.5 V, against 1.603 and 0.650 VDD simulated. The charge gained by conduction accounts for
the gaps: 11.9 fC over the upper node's 485 fF is 0.049 VDD (0.052 seen), and 12.2 fC over the
lower node's 866 fF is 0.028 VDD (0.032 seen).

After 64 equal bits G has relaxed by leakage to 1.588, 1.510, 1.705 and 1.665 VDD after zeros
and to -0.561, -0.076, -0.602 and -0.652 VDD after ones (conditions in table order). These are
reported, not bound.

Beside the balanced inverter
============================

The plain reference for bsrep_4 is rep_bal_4, an lvt inverter (L = 0.35 um) with bsrep_4's
input capacitance whose p:n gives the least worst skew over both corners and supplies into the
same 500 um segment and the next stage. bsrep_4 takes 497.5 fF at A (charge into A over a full
swing at tt, 25 C, 0.5 V, the mean of both edges), and rep_bal_4 has p 1.355 um and n 268.7 um
(p:n 0.005) for 497.3 fF (``python3 benches/rep_balance.py bsrep_1 bsrep_4`` on the merged
extraction of p34, written to benches/rep_balanced.spice and committed in 6294e8b).

Both run in chains of four into the 500 um segment in bench rep_compare (``signoff run
signoff/ursa_sc.toml`` at 6294e8b). Delays are the slower edge of stage 3.

============== ================== ================== ================== ==================
condition      bsrep_4 delay      rep_bal_4 delay    bsrep_4 energy     rep_bal_4 energy
============== ================== ================== ================== ==================
tt 25 C 0.50   38.3 ns            56.8 ns            235 fJ             102 fJ
tt 25 C 0.35   331 ns             282 ns             111 fJ             47.6 fJ
ss -40 C 0.50  353 ns             931 ns             223 fJ             92.0 fJ
ss -40 C 0.35  13.8 us            22.6 us            105 fJ             42.2 fJ
============== ================== ================== ================== ==================

bsrep_4 takes 0.38 to 0.67 of rep_bal_4's delay at three conditions and 1.17 times it at tt,
25 C, 0.35 V, where its rising edge runs through the unboosted lvt n devices. It takes 2.3 to 2.5
times the energy per transition at every condition. rep_bal_4's own skew is +7.6, -7.9, +3.8
and -2.6% in its balancing chain.

Island junctions
================

The boost bench was run once more on p34 with no junction subcircuit on any instance.

============== ====================== ====================== ====================
condition      eta upper, with /      eta lower, with /      cell delay, with /
               without junctions      without junctions      without (ns)
============== ====================== ====================== ====================
tt 25 C 0.50   0.753 / 0.773          0.787 / 0.784          35.3 / 27.1
tt 25 C 0.35   0.759 / 0.781          0.771 / 0.769          264 / 195
ss -40 C 0.50  0.785 / 0.806          0.755 / 0.755          287 / 209
ss -40 C 0.35  0.783 / 0.806          0.775 / 0.775          13637 / 8810
============== ====================== ====================== ====================

Of the junctions only the VBP island's sits on a joined node, so eta moves on the upper side.
The lower side moves by 0.003 at most, through the changed waveforms. The VA islands' junction
sits on the driven plate and leaves eta alone, but it slows VA, and the cell delay grows by 30
to 55% with it.

How the sizes were chosen
=========================

The skew rule binds. At equal W and L = 0.35 um an lvt pfet carries 10, 93, 7 and 43 times the
current of an lvt nfet at Vgs = Vds = VDD (tt 0.5 V, tt 0.35 V, ss 0.5 V, ss 0.35 V, kit models,
one ngspice operating point per condition), so the ratio moves 13 times between tt, 0.35 V and
ss, 0.5 V. The boosted output stage hardly feels this: G to X took 104 and 94 ns for the rising
and falling edge at tt, 0.35 V and 100 and 95 ns at ss, 0.5 V on point p06. The input inverter
and the pre-drivers feel it fully. The rising edge runs through MNI and MND and is slow at tt,
0.35 V, and the falling edge runs through MPI and MPD and is slow at ss, 0.5 V.

Both are pulled in by the devices of the slow path at each corner, so a large MNI, MND and MPD
narrow the spread of the skew over the conditions, and MPI then centres it. Each has its cost:

- MNI loads A. Fewer fingers shorten the cell by 0.63 um each, and the tt, 0.35 V skew grows by
  about 0.12 to 0.15 points a finger (p28, p34, p32). At 120 fingers it reaches +25.4%.
- MPD leaks into G while A is held high. With ten fingers and one MNC finger the held chain
  flips at tt, 25 C, 0.35 V (p07), so MNC has three fingers. MPD also loads VBP, and CB1 grows
  with it.
- MND and MNC load VBN, and each finger costs lower eta, which CB2 and the met2 fingers buy back.

The sweep went from the first guess (p00, capacitors at three times bsrep_1) through the
pre-driver and capacitor sizes (p01 to p17, the first point to hold every rule at 597.6 um),
the met2 fingers (from p05), and then shortened MNI until the skew failed (p28 to p34).

Sweep
=====

Every point wrote its sizes into the generator and the schematic together, passed drc and lvs
(``signoff run`` with ``--only drc,lvs`` on a scratch configuration of bsrep_4), and ran the three
benches on the merged extraction with ``signoff sim CONFIG BENCHES -j 4 --at vdd=0.5,0.35 --corner
tt_025C_0v50,ss_n40C_0v50``, benches of commit 0581f01. Each cell lists tt 0.5 V / tt 0.35 V /
ss 0.5 V / ss 0.35 V. Sizes are given as changes from the point named.

===== ========================================== ====== ======================== ======================== ====================================
point sizes                                      length skew (%)                 eta upper / lower, worst misses
                                                 (um)                            condition
===== ========================================== ====== ======================== ======================== ====================================
p00   first guess: MNI 90, MPI 3, CB1 = CB2 81,  492.96 -10 / +8 / -41 / -23     .732 / .569              eta at every condition, skew ss 0.5
      MPD 3, MND 18, MPC 6, MNC 3
p01   p00, MPI 8, MND 6, MPC 2, MNC 1            479.04 +18 / +47 / -16 / +17    .789 / .697              skew tt 0.35, lower eta
p02   p01, MPI 5, CB2 99, CB1 72                 499.68 -2 / +30 / -35 / -1      .778 / .719              skew, lower eta
p03   p02, MNI 45                                469.44 +2 / +42 / -27 / +17     .778 / .720              skew, lower eta
p04   p02, MNI 135, MPI 4, MPD 6, MND 8, CB2 110 560.16 -10 / +13 / -32 / -8     .754 / .707              skew ss 0.5, lower eta
p05   p04, met2 fingers                          560.16 -7 / +19 / -45 / -10     .808 / .774              skew ss 0.5
p06   p05, MPI 6, CB2 85, CB1 55                 460.32 +7 / +29 / -30 / +1      .780 / .750              skew
p07   p06, MPD 10                                463.20 +8 / +30 / -18 / +11     .760 / .747              skew tt 0.35, lower eta, held (100%)
p08   p06, MND 12, CB2 95                        487.20 +1 / +23 / -42 / -10     .763 / .731              skew ss 0.5, lower eta
p09   p06, MNI 180, MPD 8, MNC 2                 492.96 +12 / +28 / -11 / +5     .764 / .747              skew tt 0.35, lower eta
p10   p06, MPD 10, MNC 3                         464.64 +13 / +32 / -8 / +13     .748 / .747              skew tt 0.35, both eta
p11   p09, MND 10, CB2 90                        505.92 +8 / +23 / -21 / -3      .756 / .738              lower eta
p12   p11, met2 fingers to y = 3.05              505.92 +9 / +24 / -23 / -3      .763 / .738              lower eta
p13   p11, CB2 104                               540.00 +4 / +20 / -28 / -7      .756 / .752              skew ss 0.5
p14   p13, MPC W 0.42                            540.00 +3 / +20 / -28 / -7      .755 / .752              skew ss 0.5
p15   p13, MNI 220, MPD 10, MNC 3                569.28 +6 / +18 / -15 / -4      .740 / .751              upper eta
p16   p15, MPD 12                                571.20 +5 / +18 / -12 / -2      .731 / .749              both eta
p17   p15, CB1 63, CB2 108                       597.60 +8 / +21 / -13 / -1      .759 / .755              none
p18   p17, MNI 180                               570.72 +8 / +23.5 / -17 / +1    .759 / .755              none
p19   p17, CB1 55, CB1 fingers to y = 3.05       578.40 +7 / +20 / -15 / -3      .749 / .755              upper eta
p20   p18, CB1 57, CB1 fingers to y = 3.05       555.84 +8 / +23 / -17 / +1      .753 / .755              none
p21   p20, MNI 200                               568.32 +8 / +22 / -16 / -1      .753 / .755              none
p22   p20, MNC W 0.65, CB2 104                   546.72 +5 / +23 / -25.0 / -1    .760 / .752              none (ss 0.5 skew -24.96%)
p25   p20, MPI 0.47 x 5                          555.84 +5 / +18 / -21 / -7      .753 / .755              none
p28   p25, MNI 160                               541.44 +4 / +20 / -22 / -4      .753 / .755              none
p29   p25, MNI 170                               549.60 +5 / +19 / -21 / -5      .753 / .755              none
p30   p25, MNI 150                               534.72 +5 / +21 / -23 / -3      .753 / .755              none
p31   p25, MNI 140                               528.48 +5 / +22.5 / -23.5 / -1  .753 / .755              none
p34   p25, MNI 130                               522.24 +5 / +23.9 / -24.0 / +0  .753 / .755              none (chosen)
p32   p25, MNI 120                               514.08 +5 / +25.4 / -24 / +2    .753 / .755              skew tt 0.35
p33   p25, MNI 110                               507.84 +5 / +27 / -24 / +4      .753 / .755              skew tt 0.35
===== ========================================== ====== ======================== ======================== ====================================

G stayed above 1.46 VDD and below -0.40 VDD at every point, and the held chain stayed within
2.5% of VDD except at p07. The first point's skew at tt 0.5 V and at ss comes from the edges of
a short boost run, the rest from the skew bench. Point numbers 23, 24, 26 and 27 were not run.

p34 is the shortest cell that holds every rule. p31 and p30 hold too, 6.2 and 12.5 um longer,
with 0.5 to 3 points more skew margin. p22 is 24.5 um longer than p34.

Full extraction
===============

p34 was run again on the full extraction, every finger its own device, with the same decks
through ``signoff sim`` on the scratch configuration of bsrep_4. The held chain and the skew at
all four conditions came out equal to the merged figures to every printed digit (skew +4.65,
+23.86, -23.99 and +0.27%, held 0.044, 0.68, 0.00004 and 0.002%). The skew runs took 13 to
30 minutes each, against seconds on the merged netlist.

The boost bench ran on the full extraction at the two conditions where eta binds, tt, 25 C,
0.5 V and ss, -40 C, 0.5 V (32 minutes for both, run side by side). G came out at 1.603 and
1.698 VDD high and 0.650 and 0.603 VDD deep, eta at 0.753 / 0.787 and 0.785 / 0.755 (upper /
lower), and the eq. 2 error at 8.2 and 11.5%, the same as on the merged netlist to the printed
digits. The boost bench at 0.35 V and the bench without junctions ran on the merged netlist only.

The drawn checks of p34 pass on the scratch configuration (drc, abutment, lvs, pex, lef and
original), and so does logic. routed fails there as it does for the library, which has no
routed block yet.

Into the 1 mm segment
=====================

A bsrep_4 of more than 400 um leaves no room for two repeater positions inside a 500 um
segment, so link4 staggers its repeaters on 1 mm segments. p34 as drawn was run again into the
extracted 1 mm segment (157 ohm, 219.0 fF, ten sections): the driving bsrep_4 reaches A through
a 1 mm segment, and X drives a 1 mm segment into the next bsrep_4. The decks are the scratch
decks above with only the segment changed, on the merged extraction of the current layout (the
same netlist as p34's), run by ``signoff sim CONFIG BENCHES -j 3 --at vdd=0.5,0.35 --corner
tt_025C_0v50,ss_n40C_0v50`` at commit 0581f01, with ``cells/bsrep_4`` and ``layout/bsrep.tcl``
not yet committed. Delays are A to X at 50%, G is in units of VDD, and pairs are upper / lower.

============== ======== ======== ======= ======= ======= ============ ============ ========== =========
condition      rise     fall     skew    G high  G depth eta from     eta from G   eq. 2      held
               (ns)     (ns)     (%)                     capacitance               error (%)  (%)
============== ======== ======== ======= ======= ======= ============ ============ ========== =========
tt 25 C 0.50   42.0     35.6     +8.3    1.605   0.640   .753 / .786  .848 / .864  8.3 / 5.8  0.044
tt 25 C 0.35   352.2    215.1    +24.2   1.644   0.614   .759 / .770  .865 / .852  9.8 / 7.0  0.68
ss -40 C 0.50  241.0    372.0    -21.4   1.700   0.605   .785 / .755  .889 / .848  11.4 / 4.1 0.00004
ss -40 C 0.35  14412    14338    +0.3    1.667   0.657   .783 / .775  .875 / .871  6.0 / 1.3  0.002
============== ======== ======== ======= ======= ======= ============ ============ ========== =========

Every design rule still holds. The longer segment slows the rising edge more than the falling
one, by 14% against 6% at tt, 25 C, 0.5 V, so the skew moves towards positive at three
conditions and stays at +0.3% at ss, -40 C, 0.35 V. It gains 2.6 points of margin at ss,
-40 C, 0.5 V and loses 0.3 at tt, 25 C, 0.35 V, where it now sits 0.8 points inside the
bound. Eta from the capacitances moves by
0.001 at most, since they belong to the cell, and G moves by 0.01 VDD at most. The eq. 2 error
now also misses 5% on the lower side at tt, 25 C, 0.5 V (5.8% against 4.3%), where the lower
node gains 16.0 fC by conduction per edge instead of 12.2 fC.

The full extraction gave the same skew at tt, 25 C, 0.35 V to every printed digit (352.21 and
215.11 ns, +24.17%, 15 minutes), and the same G levels, eta and eq. 2 error as the merged
netlist to four digits at tt, 25 C, 0.5 V and ss, -40 C, 0.5 V (boost bench, 25 minutes for
both side by side). The other conditions and the held chain ran on the merged netlist only.
