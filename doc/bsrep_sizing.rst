==============
bsrep_1 sizing
==============

bsrep_1 is the non-inverting bootstrapped repeater of Fig. 2 in A 0.1-0.3 V 40-123 fJ/bit/ch
On-Chip Data Link With ISI-Suppressed Bootstrapped Repeaters (section II-B). An input inverter
makes VA = !A. CB1 couples VA to the upper node VBP and CB2 couples VA to the lower node VBN.
MPD joins the driver gate G to VBP while A is low, MND joins it to VBN while A is high, and the
precharge pair MPC and MNC, both gated by G, restores VBP to VPWR and VBN to VGND. G drives the
output inverter MPO and MNO, which loads 30 fF.

The capacitors differ from the plan. An inverted nfet capacitor loses as much charge to its
body as it couples at ss, -40 C, 0.35 V (doc/capacitor_study.rst), so both capacitors are
pfet_01v8_lvt devices whose source, drain and well sit on VA:

- CB1 runs in accumulation, with its gate on VBP.
- CB2 runs in inversion, with its gate on VBN.

Their well junctions then load the driven node VA, and only MPC and MPD sit in an island on VBP.
MPD, MND, MPC and MNC use L = 0.5 um, which lowers the leakage that lifts a held G and which the
layout needs for gates with several fingers.

Devices
=======

Schematic ``cells/bsrep_1/bsrep_1.spice`` at commit 476bd33. All devices are lvt, W and L are per
finger in um, and m is the finger count. The cell carries its own well taps, so the bodies that
the plan puts on VPB and VNB are on VPWR and VGND.

====== ======== ================== ====== ===== ==== =====================
name   type     d g s b            W      L     m    well
====== ======== ================== ====== ===== ==== =====================
MPI    pfet     VA A VPWR VPWR     0.42   0.35  1    VPWR well
MNI    nfet     VA A VGND VGND     1.3    0.35  30
CB1    pfet     VA VBP VA VA       0.64   2     27   VA island
CB2    pfet     VA VBN VA VA       0.64   2     27   VA island
MPD    pfet     G A VBP VBP        0.5    0.5   1    VBP island
MND    nfet     G A VBN VGND       1.3    0.5   6
MPC    pfet     VBP G VPWR VBP     0.5    0.5   2    VBP island
MNC    nfet     VBN G VGND VGND    1.3    0.5   1
MPO    pfet     X G VPWR VPWR      0.42   0.52  1    VPWR well
MNO    nfet     X G VGND VGND      1.3    0.35  1
====== ======== ================== ====== ===== ==== =====================

The drawn gate area is 88.5 um2, of which the capacitors take 69.1 um2. MNI alone is
13.7 um2, so the input presents a large load to the stage before it.

How the sizes were chosen
=========================

The rising output edge runs through two n-channel stages (MNI, MND) and one p-channel stage
(MPO), the falling edge through two p-channel stages (MPI, MPD) and one n-channel stage (MNO).
The ratio of p to n current changes several times over between the corners, so the two delays
only track each other if each path holds a similar share of p and n delay. MPO therefore has a
long channel and MNO a single finger. MPD is kept to one finger because, while VBP is still
boosted on a rising input, it conducts with Vgs = -s VDD against MND. That contention is strong
at tt and weak at ss, and it sets the remaining skew. A larger MND would speed the rising edge,
but its channel joins the lower boosted node and lowers eta there.

The sizes come from sweeps of MNI, MND, MPD, MNO, the MPO length and the capacitor fingers with
the runner below. The sweeps themselves are not kept, only the chosen point.

Delays and boost levels
=======================

``benches/sizing/edges.sp`` drives the cell from an identical bsrep_1 (itself loaded by the cell
and 30 fF) with alternating data, at bit times of 1, 8, 8 and 400 us in the order of the table.
Delays are A to X at 50%, into 30 fF. G is sampled ten mean cell delays after each input edge.
The skew is the rising delay's distance from the mean of both delays. All figures come from
``python3 benches/sizing/run.py edges held`` at commit d311ee4, on the schematic.

============== ========== ========== ========= ========== =========== ===========
condition      rise (ns)  fall (ns)  skew      A slew     G after     G after
                                                (ns)      fall (VDD)  rise (VDD)
============== ========== ========== ========= ========== =========== ===========
tt 25 C 0.50   23.3       20.6       +6.2%     35.0       1.720       -0.460
tt 25 C 0.35   158.9      96.1       +24.6%    93.9       1.665       -0.489
ss -40 C 0.50  186.7      303.1      -23.8%    119.8      1.761       -0.402
ss -40 C 0.35  6350       8347       -13.6%    3520       1.691       -0.415
============== ========== ========== ========= ========== =========== ===========

The skew is within 25% at all four conditions, with little margin at tt, 25 C, 0.35 V and at
ss, -40 C, 0.5 V. Wiring from the layout will move both, and the bench after extraction decides.

Boosting efficiency
===================

In steady state with alternating data, G swings between (1 + s) VDD and -s VDD, and
s = (2 eta - 1)/(2 - eta). We read s of each side from the simulated levels of G in the table
above and invert the relation, eta = (2 s + 1)/(s + 2). This takes every capacitance on the
joined node at its large-signal value, including the channel of MND or MPD that conducts with
both ends on the node.

============== ============ ============ ============ ============
condition      s upper      eta upper    s lower      eta lower
============== ============ ============ ============ ============
tt 25 C 0.50   0.720        0.897        0.460        0.781
tt 25 C 0.35   0.665        0.874        0.489        0.795
ss -40 C 0.50  0.761        0.913        0.402        0.751
ss -40 C 0.35  0.691        0.885        0.415        0.758
============== ============ ============ ============ ============

The worst case is the lower side at ss, -40 C, 0.5 V, with eta = 0.751, just above the 0.75 the
plan asks for. The lower side is the weaker one because CB2 works in inversion (about
2.0 fF/um2) while CB1 works in accumulation, and because MND's channel is larger than MPD's.

The runner checks the charge-balance relation once with ideal capacitors: CB1 = CB2 = 100 fF and
Cp = 33.1 fF on G, the Cp that gives the worst eta, with ideal switches in place of MPC, MPD, MND
and MNC (``benches/sizing/ideal.sp``). The run settles at G = 0.70124 V and -0.20124 V at 0.5 V,
and the closed-form solution of the charge balance gives the same values to 1e-6. A factor of
two in Cp would move the levels by more than 0.05 VDD, so the check separates the two forms.

Held levels
===========

A second review of the plan asked whether leakage can lift G while A stays high. MPD leaks into
G, and G drains only through MND and MNC, whose gate is G itself. The runner holds A of a chain
of three bsrep_1 (each loading the next and 30 fF) at 1 and at 0 and reads every G and X, by
``.op`` and by a long transient, which agree within 1 mV.

============== ============ ============ ============ ============
condition      G, A held 1  X, A held 1  G, A held 0  X, A held 0
               (V)          (V)          (V)          (V)
============== ============ ============ ============ ============
tt 25 C 0.50   0.141        0.500        0.496        0.000
tt 25 C 0.35   0.133        0.3496       0.346        0.0001
ss -40 C 0.50  0.002        0.500        0.461        0.000
ss -40 C 0.35  0.002        0.350        0.311        0.000
============== ============ ============ ============ ============

G does settle well above ground at tt, as the review expected, but X stays within 0.1% of VDD
of its rail at every stage. The same case failed with the first sizing, whose MPD and MNC had
L = 0.35 um: at tt, 25 C, 0.35 V the first X sagged 17% and the third stage flipped
(``run.py held`` at commit 98e1444). The row
bsrep1_held_level binds this on the extracted netlist, over a chain of ten.

After extraction
================

The benches of the extracted cell (doc/datasheet.rst) show misses that the schematic did not:
the skew at ss, -40 C (-42% at 0.5 V, -27% at 0.35 V), eta below 0.75 on the lower side at
every condition and above the 5% bound of eq. 2 at every condition. The VA islands now carry
their sidewall junction (264 um of edge), which slows the rising VA and so the falling X.

We searched for a sizing that holds every row on the extracted layout. Each point changed the
sizes in the schematic and the generator together, passed drc, lvs and abutment, and ran
benches bsrep_skew, bsrep_boost and bsrep_held (then a chain of three) through
``signoff sim`` with the benches of commit 9a659e6. 21 points ran in full. The table keeps
the four that mark the way; each cell lists tt 0.5 V / tt 0.35 V / ss 0.5 V / ss 0.35 V.

===== ======================================== ====== ====================== ===================== =====================
point sizes changed from the drawn cell        length skew (%)               eq. 2 error (%)       lower eta
                                               (um)
===== ======================================== ====== ====================== ===================== =====================
p00   none                                     170.88 -8 / +9 / -42 / -27    15 / 15 / 20 / 25     .61 / .60 / .57 / .61
p03   MPC 0.42/1, MND x2, MNC 0.42/0.5         167.52 -6 / +25 / -34 / -1    6.2 / 5.5 / 8.6 / 5.9 .75 / .72 / .69 / .72
p12   MNI x40, CB2 46, CB1 25, MPC 0.42/2,     217.92 -1 / +25 / -24 / +12   1.0 / 4.6 / 6.9 / 3.4 .78 / .74 / .72 / .74
      MND x3, MNC 0.42/1, MNO 0.42/0.5,
      MPO 0.42/1.5
p20   MNI x40, CB2 58, CB1 28, MPD x2,         253.92 -13 / +18 / -17 / +25  5.3 / 3.4 / 8.2 / 10.1 .81 / .77 / .75 / .77
      MND x2, MPC 0.42/2, MNC 0.42/1.6,
      MNO 0.42/1.2, MPO 0.42/1.5
===== ======================================== ====== ====================== ===================== =====================

The levers pull against each other:

- The eq. 2 error is charge that the precharge devices and MND conduct while A moves. Weak
  precharge devices cut it, but their gate area sits on G and lowers eta. One finger of MND
  sends the lower error to 16 to 35%, three fingers drop the lower eta to 0.72.
- eta of 0.75 on the lower side needs about 58 fingers of CB2, because each finger adds about
  0.35 fF from VBN to ground for 3.0 fF of coupling at ss, -40 C, 0.5 V.
- The p to n current ratio at equal width runs from about 8 (ss, -40 C, 0.5 V) to about 100
  (tt, 25 C, 0.35 V). Only a weak output stage keeps the skew within 25% at all four
  conditions, and a weak output stage slows the edge of A for the next cell.

p20 holds every row of the time except eq. 2, at half as much length again and with slower
edges at tt. It is not adopted, because it loses a held level. With A held high at tt, 25 C,
0.35 V, X of a chain of ten reads 95.5, 92.7, 90.3, 87.4, 82.5, 65.3 and 8.6% of VDD over the
first seven stages, so the seventh stage flips, while the chain of three that the held row
then used read 9.7% and passed. The drawn cell holds every stage of the same chain within
0.11% of its rail. The held bench now runs a chain of ten, and the drawn sizes stay as they
are, with the skew, eta and eq. 2 misses open in signoff/pending.
