capacitor density of the bsrep_1 bootstrap capacitor candidates
.include corner.spice
.option gmin=1e-15 abstol=1e-15 chgtol=1e-20

* DRIVEN TERMINALS
* The pulse values are replaced by the sweep for each transient, and the dc
* values for each small-signal point. vg and vsd drive the nfet gate and S/D,
* vgp and vwp the pfet gate and its well with S/D.
vg g 0 dc 0 ac 0 pulse(0 0 1 1 1 1 4)
vsd sd 0 dc 0 ac 0 pulse(0 0 1 1 1 1 4)
vgp gp 0 dc 0 ac 0 pulse(0 0 1 1 1 1 4)
vwp wp 0 dc 0 ac 0 pulse(0 0 1 1 1 1 4)

* NFET CAPACITORS
* Each gate area carries its own zero-volt sources, so every terminal current
* reads positive when it leaves the device. The S/D junctions get a token area
* of 0.001 um2. With no area BSIM4 falls back to a 1e-14 A junction, which
* passes about 2 nA at ss, -40 C and 0.3 V of forward bias. The real junctions
* belong to the extracted Cp and to bench bsrep_diode.
vg_l1 g_l1 g 0
vsd_l1 sd_l1 sd 0
vb_l1 b_l1 0 0
xcap_l1 sd_l1 g_l1 sd_l1 b_l1 sky130_fd_pr__nfet_01v8_lvt w=1.3 l=1 as=0.001 ad=0.001

vg_l2 g_l2 g 0
vsd_l2 sd_l2 sd 0
vb_l2 b_l2 0 0
xcap_l2 sd_l2 g_l2 sd_l2 b_l2 sky130_fd_pr__nfet_01v8_lvt w=1.3 l=2 as=0.001 ad=0.001

vg_l4 g_l4 g 0
vsd_l4 sd_l4 sd 0
vb_l4 b_l4 0 0
xcap_l4 sd_l4 g_l4 sd_l4 b_l4 sky130_fd_pr__nfet_01v8_lvt w=1.3 l=4 as=0.001 ad=0.001

* PFET CAPACITORS
* Source, drain and n-well all sit on the well drive, each through its own
* zero-volt source.
vg_p1 g_p1 gp 0
vsd_p1 sd_p1 wp 0
vb_p1 b_p1 wp 0
xcap_p1 sd_p1 g_p1 sd_p1 b_p1 sky130_fd_pr__pfet_01v8_lvt w=0.85 l=1 as=0.001 ad=0.001

vg_p2 g_p2 gp 0
vsd_p2 sd_p2 wp 0
vb_p2 b_p2 wp 0
xcap_p2 sd_p2 g_p2 sd_p2 b_p2 sky130_fd_pr__pfet_01v8_lvt w=0.85 l=2 as=0.001 ad=0.001

vg_p4 g_p4 gp 0
vsd_p4 sd_p4 wp 0
vb_p4 b_p4 wp 0
xcap_p4 sd_p4 g_p4 sd_p4 b_p4 sky130_fd_pr__pfet_01v8_lvt w=0.85 l=4 as=0.001 ad=0.001

* N-WELL JUNCTION
* The kit's n-well to p-well diode, both instances on the well drive, with the
* substrate side read through zero-volt sources. A diode without area carries
* an open series resistance, because the model scales it by area, so the
* perimeter part is taken as the difference of the two instances.
vnw_area sub_area 0 0
xnw_area sub_area wp sky130_fd_pr__model__parasitic__diode_pd2nw area=100 perim=0

vnw_edge sub_edge 0 0
xnw_edge sub_edge wp sky130_fd_pr__model__parasitic__diode_pd2nw area=100 perim=100

.include sweep.spice
.end
