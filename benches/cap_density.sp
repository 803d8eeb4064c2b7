capacitor density of inverted nfet_01v8_lvt gate capacitors for bsrep_1
.include corner.spice
.option gmin=1e-15 abstol=1e-15 chgtol=1e-20

* DRIVEN TERMINALS
* The pulse values are replaced by the sweep for each transient, and the dc
* values for each small-signal point.
vg g 0 dc 0 ac 0 pulse(0 0 1 1 1 1 4)
vsd sd 0 dc 0 ac 0 pulse(0 0 1 1 1 1 4)

* CAPACITORS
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

.include sweep.spice
.end
