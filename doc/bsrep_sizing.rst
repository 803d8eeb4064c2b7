=====================
bsrep_1 sizing
=====================

bsrep_1 is the non-inverting bootstrapped repeater of Fig. 2 in A 0.1-0.3 V 40-123 fJ/bit/ch
On-Chip Data Link With ISI-Suppressed Bootstrapped Repeaters (section II-B). An input inverter
makes VA = !A. CB1 couples VA to the upper node VBP and CB2 couples VA to the lower node VBN.
MPD joins the driver gate G to VBP while A is low, MND joins it to VBN while A is high, and the
precharge pair MPC and MNC, both gated by G, restores VBP to VPWR and VBN to VGND. G drives the
output inverter MPO and MNO, which loads 30 fF.

Two changes from the plan's cell section were made:

- CB1 and CB2 are pfet_01v8_lvt capacitors in n-well islands tied to the higher plate (gate on
  VA for CB1, gate on VBN for CB2). An inverted nfet capacitor loses as much charge to its body
  as it couples at ss, -40 C, 0.35 V, so eta of 0.75 was out of reach with it. This follows the
  capacitor decision recorded with the capacitor density study.
- A keeper MNK (long-channel nfet from G to VGND, gated by A) was added. Without it a held 1 is
  lost after two stages at tt, 25 C, 0.35 V (see Held levels).

Devices
=======

Schematic ``cells/bsrep_1/bsrep_1.spice`` at commit cafdb84. All devices are lvt, W and L are
per finger in um, and m is the finger count.

====== ======== ================== ====== ===== ==== =====================
name   type     d g s b            W      L     m    notes
====== ======== ================== ====== ===== ==== =====================
MPI    pfet     VA A VPWR VPB      0.42   0.35  1    input inverter
MNI    nfet     VA A VGND VNB      1.3    0.35  12   input inverter
CB1    pfet     VBP VA VBP VBP     0.85   2     14   VBP island
CB2    pfet     VA VBN VA VA       0.85   2     14   island tied to VA
MPD    pfet     G A VBP VBP        0.5    0.35  3    VBP island
MND    nfet     G A VBN VNB        1.3    0.35  12
MPC    pfet     VBP G VPWR VBP     0.5    0.35  2    VBP island
MNC    nfet     VBN G VGND VNB     1.3    0.35  1
MNK    nfet     G A VGND VNB       0.42   8     1    keeper
MPO    pfet     X G VPWR VPB       0.42   0.35  1
MNO    nfet     X G VGND VNB       1.3    0.35  3
====== ======== ================== ====== ===== ==== =====================

The total drawn gate area is 64.9 um2, of which the capacitors take 47.6 um2 and MNK 3.4 um2.

Boosting efficiency
===================

We size at the worst case, ss, -40 C, 0.35 V. CB is 23.8 um2 at 2.1 fF/um2 (the capacitor
study's large-signal figure), so CB = 50.0 fF for each capacitor. Cp is the rest of the joined
node. Device parts are small-signal capacitances from ``node_cap.sp``, each device biased as in
the cell and averaged over the precharged and the boosted state (s taken as 0.4). The VBP island
is allowed 0.1 fF/um2 over 30.7 um2, and wiring 1 fF.

================= ========================= =========================
part (fF)         VBP with G (A low)        VBN with G (A high)
================= ========================= =========================
MNO gate          6.41                      4.62
MPO gate          0.37                      0.34
MNC               2.14                      1.45
MPC               0.22                      0.81
MPD               1.21                      0.33
MND               5.85                      30.69
island junction   3.07                      0
wiring            1.00                      1.00
Cp                20.25                     39.24
eta               0.712                     0.560
s                 0.329                     0.084
================= ========================= =========================

eta = CB/(CB + Cp) and s = (2 eta - 1)/(2 - eta). On the upper side eta = 50.0/(50.0 + 20.3)
= 0.71 and s = 0.33. On the lower side eta = 50.0/(50.0 + 39.2) = 0.56 and s = 0.08. Neither
reaches the 0.75 and 0.4 the plan asks for. MND dominates the lower side: while A is high it
conducts with both its source and drain on the joined node, so its whole channel capacitance
(12 fingers) is parasitic. The sum omits the drain of MNK (one 0.42 um finger).

The charge-balance arithmetic was checked with ``ideal.sp``, where CB1 = CB2 = 50.0 fF, the
larger Cp (39.2 fF) sits on G and ideal switches stand in for MPC, MPD, MND and MNC. At 0.35 V it
settles at G = 0.3793 V and -0.0293 V, against (1 + s) VDD = 0.3793 V and -s VDD = -0.0293 V from
the formula (difference below 0.01%).

The schematic boosts far more on the upper side than the sum predicts (G reaches 1.54 to
1.64 VDD, s of 0.54 to 0.64) and somewhat more on the lower side (G reaches -0.13 to -0.23 VDD at
its most negative). Small-signal capacitances at two bias points are a poor stand-in for the
large-signal charge, so the sum is a bound to be replaced by extracted, large-signal figures.

All figures in this section come from ``python3 benches/sizing/run.py eta`` at commit cafdb84.

Delays and boost levels
=======================

``edges.sp`` drives the cell from an identical bsrep_1 (itself loaded by the cell and 30 fF)
with alternating data, bit times of 1, 8, 8 and 400 us in the order of the table. Delays are A to
X at 50%, into 30 fF. G is sampled ten mean cell delays after each input edge. The skew is the
rising delay's distance from the mean of both delays.

============== ========== ========== ========= ========== =========== ===========
condition      rise (ns)  fall (ns)  skew      A slew     G after     G after
                                                (ns)      fall (VDD)  rise (VDD)
============== ========== ========== ========= ========== =========== ===========
tt 25 C 0.50   30.0       11.5       +44.7%    25.9       1.636       -0.028
tt 25 C 0.35   182.9      58.4       +51.6%    97.0       1.543       -0.079
ss -40 C 0.50  317.1      181.6      +27.2%    187.7      1.565       -0.001
ss -40 C 0.35  8609       4765       +28.7%    3790       1.592       -0.023
============== ========== ========== ========= ========== =========== ===========

The limits are a skew within 25% (aim 12%), G at least 1.35 VDD after a falling input and at most
-0.35 VDD after a rising input. The upper level passes at every condition. The skew fails at every
condition and the lower level fails at every condition.

The rising output is slow because of contention on the rising input. VBP is still boosted when A
reaches VDD, so MPD keeps conducting with Vgs = -s VDD against MND until MNI has pulled VA down
and CB1 has carried VBP down with it. A larger MND speeds this edge but adds its channel to the
lower joined node, and a larger MNI lets VA fall before G has joined VBN, which spends the lower
boost into VGND through MNC. The keeper then drains what remains of the lower boost within ten
delays (G reaches -0.06 to -0.08 VDD at its most negative and relaxes towards 0 V).

Without the keeper (schematic of commit 98e1444, same decks and runner as above) the lower level
ten delays after a rising input was -0.17, -0.21, -0.24 and -0.30 VDD in the order of the table,
and the skew was +42.8%, +50.6%, +14.1% and +30.1%.

All figures of the table come from ``python3 benches/sizing/run.py edges`` at commit cafdb84.

Held levels
===========

``held.sp`` places three bsrep_1 in a chain, each loaded by 30 fF and the next stage, and holds
A. Each case is solved by ``.op`` and by a transient of 20 ms (tt) or 2 s (ss) that starts from
the opposite held level and makes one edge. Both agree within 0.6 mV in every case.

Without the keeper, A held at 1 (schematic of commit 98e1444, ``python3 benches/sizing/run.py
held``):

============== ======= ======= ======= ======= ======= =======
condition      G1 (V)  X1 (V)  G2 (V)  X2 (V)  G3 (V)  X3 (V)
============== ======= ======= ======= ======= ======= =======
tt 25 C 0.50   0.283   0.491   0.290   0.487   0.293   0.485
tt 25 C 0.35   0.259   0.291   0.284   0.062   0.347   0.001
ss -40 C 0.50  0.024   0.500   0.024   0.500   0.024   0.500
ss -40 C 0.35  0.018   0.350   0.018   0.350   0.018   0.350
============== ======= ======= ======= ======= ======= =======

At tt, 25 C, 0.35 V, MPD leaks into G while A is high, G drains only through MND and MNC, and
MNC's gate is G itself, so G settles where MNC, close to diode-connected, carries the leakage.
X1 sags by 17% of VDD, the second stage's G rises further, X2 falls to 0.062 V and the third stage
outputs a 0. With A held at 0 every X stayed within 0.3% of VDD of its rail.

With the keeper MNK (commit cafdb84, ``python3 benches/sizing/run.py held``):

===================== ======= ======= ======= ======= ======= =======
condition, A          G1 (V)  X1 (V)  G2 (V)  X2 (V)  G3 (V)  X3 (V)
===================== ======= ======= ======= ======= ======= =======
tt 25 C 0.50, A=1     0.004   0.500   0.004   0.500   0.004   0.500
tt 25 C 0.35, A=1     0.193   0.348   0.202   0.347   0.207   0.346
ss -40 C 0.50, A=1    0.000   0.500   0.000   0.500   0.000   0.500
ss -40 C 0.35, A=1    0.000   0.350   0.000   0.350   0.000   0.350
tt 25 C 0.50, A=0     0.499   0.000   0.499   0.000   0.499   0.000
tt 25 C 0.35, A=0     0.349   0.001   0.349   0.001   0.349   0.001
ss -40 C 0.50, A=0    0.461   0.000   0.461   0.000   0.461   0.000
ss -40 C 0.35, A=0    0.312   0.000   0.312   0.000   0.312   0.000
===================== ======= ======= ======= ======= ======= =======

Every X now sits within 1.1% of VDD of its rail. The keeper costs the lower boost level (see
Delays and boost levels) and adds 3.4 um2 of gate to the input pin, which slows the driving stage.

Open issues
===========

- The skew limit (25%) fails at every condition, worst +51.6% at tt, 25 C, 0.35 V.
- G after a rising input fails -0.35 VDD at every condition, with or without the keeper.
- The eta sum reaches 0.71 (upper) and 0.56 (lower) at the worst case, below 0.75, and it
  disagrees with the simulated levels because it is built from small-signal capacitances.
- The input capacitance is large (MNI and MND at 12 fingers each, MNK 3.4 um2), which the
  characteriser and the link budget must carry.
- The cell is wide: 28 capacitor fingers of L = 2 um and 28 nfet fingers of 1.3 um.
