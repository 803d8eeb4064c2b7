==============
bsrep_1 sizing
==============

bsrep_1 is the non-inverting bootstrapped repeater of Fig. 2 in A 0.1-0.3 V 40-123 fJ/bit/ch
On-Chip Data Link With ISI-Suppressed Bootstrapped Repeaters (section II-B). An input inverter
makes VA = !A. CB1 couples VA to the upper node VBP and CB2 couples VA to the lower node VBN.
MPD joins the driver gate G to VBP while A is low, MND joins it to VBN while A is high, and the
precharge pair MPC and MNC, both gated by G, restores VBP to VPWR and VBN to VGND. G drives the
output inverter MPO and MNO, which loads 30 fF.

The capacitors differ from the plan's cell section. An inverted nfet capacitor loses as much
charge to its body as it couples at ss, -40 C, 0.35 V, so both capacitors are pfet_01v8_lvt
devices in one n-well island tied to VA, following the capacitor decision recorded with the
capacitor density study:

- CB1 runs in accumulation, with its gate on VBP.
- CB2 runs in inversion, with its gate on VBN.

The island's well junction then loads the driven node VA, and only MPC and MPD remain in a small
VBP island. MPD, MND, MPC and MNC use L = 0.5 um, which the layout needs for multiple fingers and
which lowers the leakage that drains a held level.

Devices
=======

Schematic ``cells/bsrep_1/bsrep_1.spice`` at commit 9494743. All devices are lvt, W and L are
per finger in um, and m is the finger count.

====== ======== ================== ====== ===== ==== =====================
name   type     d g s b            W      L     m    well
====== ======== ================== ====== ===== ==== =====================
MPI    pfet     VA A VPWR VPB      0.42   0.35  1    VPWR well
MNI    nfet     VA A VGND VNB      1.3    0.35  12
CB1    pfet     VA VBP VA VA       0.64   2     18   VA island
CB2    pfet     VA VBN VA VA       0.64   2     18   VA island
MPD    pfet     G A VBP VBP        0.5    0.5   3    VBP island
MND    nfet     G A VBN VNB        1.3    0.5   12
MPC    pfet     VBP G VPWR VBP     0.5    0.5   2    VBP island
MNC    nfet     VBN G VGND VNB     1.3    0.5   1
MPO    pfet     X G VPWR VPB       0.42   0.35  1    VPWR well
MNO    nfet     X G VGND VNB       1.3    0.35  3
====== ======== ================== ====== ===== ==== =====================

The total drawn gate area is 62.9 um2, of which the capacitors take 46.1 um2.

Boosting efficiency
===================

We size at the worst case, ss, -40 C, 0.35 V. Each capacitor is 23.0 um2. CB1 is taken at
2.4 fF/um2 (55.3 fF) and CB2 at 1.99 fF/um2 (45.8 fF), the sizing figures of the capacitor study.
Cp is the rest of the joined node. Device parts are small-signal capacitances from
``node_cap.sp``, each device biased as in the cell and averaged over the precharged and the
boosted state (s taken as 0.4). The VBP island is allowed 1.0 fF per um over an estimated 6 um
plus 0.67 fF per end, and wiring 1 fF.

================= ========================= =========================
part (fF)         VBP with G (A low)        VBN with G (A high)
================= ========================= =========================
MNO gate          6.41                      4.62
MPO gate          0.37                      0.34
MNC               2.91                      1.79
MPC               0.22                      1.06
MPD               1.60                      0.33
MND               5.85                      40.99
island junction   7.34                      0
wiring            1.00                      1.00
Cp                25.69                     50.13
eta               0.683                     0.478
s                 0.278                     -0.029
================= ========================= =========================

eta = CB/(CB + Cp) and s = (2 eta - 1)/(2 - eta). On the upper side eta = 55.3/(55.3 + 25.7)
= 0.68 and s = 0.28. On the lower side eta = 45.8/(45.8 + 50.1) = 0.48 and s = -0.03. Neither
reaches the 0.75 and 0.4 the plan asks for. MND dominates the lower side: while A is high it
conducts with source and drain both on the joined node, so its whole channel capacitance
(12 fingers of 1.3 x 0.5 um) counts as parasitic at this bias.

The charge-balance arithmetic was checked with ``ideal.sp``. CB1 = 55.3 fF and CB2 = 45.8 fF, the
larger Cp (50.1 fF) sits on G, and ideal switches stand in for MPC, MPD, MND and MNC. At 0.35 V
the run settles at G = 0.38269 V and 0.03269 V, and the charge balance solved for the two unequal
capacitors gives the same values to within 0.001%.

The schematic boosts much further than this sum predicts. G reaches 1.45 to 1.57 VDD and -0.19 to
-0.28 VDD (next table). The sum predicts at most 1.28 VDD from the upper side alone (s = 0.28),
and with the larger Cp on G it gives 1.09 VDD and +0.09 VDD, no negative boost at all. The small-signal channel
capacitance of MND at one bias overstates its large-signal charge, so the sum is a bound, to be
replaced by large-signal figures from the extracted netlist.

All figures in this section come from ``python3 benches/sizing/run.py eta`` at commit 9494743.

Delays and boost levels
=======================

``edges.sp`` drives the cell from an identical bsrep_1 (itself loaded by the cell and 30 fF)
with alternating data, at bit times of 1, 8, 8 and 400 us in the order of the table. Delays are
A to X at 50%, into 30 fF. G is sampled ten mean cell delays after each input edge. The skew is
the rising delay's distance from the mean of both delays.

============== ========== ========== ========= ========== =========== ===========
condition      rise (ns)  fall (ns)  skew      A slew     G after     G after
                                                (ns)      fall (VDD)  rise (VDD)
============== ========== ========== ========= ========== =========== ===========
tt 25 C 0.50   25.6       16.9       +20.6%    22.1       1.487       -0.188
tt 25 C 0.35   173.8      88.3       +32.6%    83.8       1.445       -0.222
ss -40 C 0.50  209.8      260.9      -10.9%    115.5      1.568       -0.200
ss -40 C 0.35  7561       7915       -2.3%     3183       1.465       -0.284
============== ========== ========== ========= ========== =========== ===========

The limits are a skew within 25% (aim 12%), G at least 1.35 VDD after a falling input and at most
-0.35 VDD after a rising input. The upper level passes at every condition. The skew passes at
three conditions and fails at tt, 25 C, 0.35 V. The lower level fails at every condition.

The rising output is slow at tt because of contention on the rising input. VBP is still boosted
when A reaches VDD, so MPD keeps conducting with Vgs = -s VDD against MND until MNI has pulled VA
down and CB1 has carried VBP down with it. The pfet is strong enough at tt for this to matter and
weak enough at ss that it does not, which is why the skew moves with the process corner. A larger
MND speeds this edge but adds its channel to the lower joined node, and a larger MNI lets VA fall
before G has joined VBN, which spends the lower boost into VGND through MNC.

All figures of the table come from ``python3 benches/sizing/run.py edges`` at commit 9494743.

Held levels
===========

``held.sp`` places three bsrep_1 in a chain, each loaded by 30 fF and the next stage, and holds
A. Each case is solved by ``.op`` and by a transient of 20 ms (tt) or 2 s (ss) that starts from
the opposite held level and makes one edge. The table gives the ``.op`` values. The transient
ends within 1.5 mV of them in every case (largest at ss, -40 C, 0.5 V, where G settles slowly).

===================== ======= ======= ======= ======= ======= =======
condition, A          G1 (V)  X1 (V)  G2 (V)  X2 (V)  G3 (V)  X3 (V)
===================== ======= ======= ======= ======= ======= =======
tt 25 C 0.50, A=1     0.178   0.500   0.178   0.500   0.178   0.500
tt 25 C 0.35, A=1     0.168   0.349   0.168   0.349   0.168   0.349
ss -40 C 0.50, A=1    0.004   0.500   0.004   0.500   0.004   0.500
ss -40 C 0.35, A=1    0.004   0.350   0.004   0.350   0.004   0.350
tt 25 C 0.50, A=0     0.492   0.000   0.492   0.000   0.492   0.000
tt 25 C 0.35, A=0     0.342   0.002   0.342   0.002   0.342   0.002
ss -40 C 0.50, A=0    0.446   0.000   0.446   0.000   0.446   0.000
ss -40 C 0.35, A=0    0.296   0.000   0.296   0.000   0.296   0.000
===================== ======= ======= ======= ======= ======= =======

With A held at 1, MPD leaks into G and G drains only through MND and MNC, whose gate is G
itself. G therefore settles at 0.17 to 0.18 V at tt, but MPO still holds X within 0.2% of VDD
of its rail and the next stage's G rises by less than 1 mV. Every X in the table sits within 0.5%
of VDD of its rail, so no keeper is fitted. The figures are from
``python3 benches/sizing/run.py held`` at commit 9494743.

The margin comes from the 0.5 um pre-driver and precharge channels. With L = 0.35 um (schematic
of commit 98e1444, otherwise sized close to the table) G settled at 0.259, 0.284 and 0.347 V along
the chain at tt, 25 C, 0.35 V, X1 sagged by 17% of VDD and the third stage output a 0. A keeper
(nfet W = 0.42 um, L = 8 um from G to VGND, gated by A, commit cafdb84) repaired that case but
drained the lower boost to between -0.001 and -0.08 VDD ten delays after the edge and added
3.4 um2 of gate to the input, so it was removed once the longer channels held X on their own.

Open issues
===========

- The skew limit fails at tt, 25 C, 0.35 V (+32.6% against 25%), and only ss, -40 C, 0.5 V and
  ss, -40 C, 0.35 V are inside the 12% aim.
- G after a rising input fails -0.35 VDD at every condition (-0.19 to -0.28 VDD).
- The eta sum reaches 0.68 (upper) and 0.48 (lower) at the worst case, below 0.75, and it
  disagrees with the simulated levels because it is built from small-signal capacitances.
- The input capacitance is large (MNI and MND at 12 fingers each), which the characteriser and
  the link budget must carry.
- ``node_cap.sp`` repeats the sizes of MPO, MNO, MPC, MNC, MPD and MND, and must follow any
  change to the schematic.
