levers that shrink the bsrep_4 capacitor islands: CB2 in the VPWR well and the VA island junction
.include corner.spice
.option gmin=1e-15 abstol=1e-15 chgtol=1e-20

* DRIVEN TERMINALS
* vg drives VBN, the gate of both CB2 forms, va drives VA and vw the VPWR well. The sweep
* replaces the pulse values for each transient and the dc values for each small-signal point.
vg g 0 dc 0 ac 0 pulse(0 0 1 1 1 1 4)
va a 0 dc 0 ac 0 pulse(0 0 1 1 1 1 4)
vw w 0 dc 0

* CB2 IN A VA ISLAND
* The reference form: source, drain and well on VA. Every terminal reads through its own
* zero-volt source, positive when the current leaves the device.
vg_island g_island g 0
vsd_island sd_island a 0
vb_island b_island a 0
xcap_island sd_island g_island sd_island b_island sky130_fd_pr__pfet_01v8_lvt w=0.64 l=2 as=0.001 ad=0.001

* CB2 IN THE VPWR WELL
* Width of the VPWR band. The S/D junctions are those of one finger in a strip, half of a
* 0.28 um shared stripe on each side, with the gate edge in the perimeter (permod = 1).
vg_well g_well g 0
vsd_well sd_well a 0
vb_well b_well w 0
xcap_well sd_well g_well sd_well b_well sky130_fd_pr__pfet_01v8_lvt w=0.52 l=2 as=0.0728 ad=0.0728 ps=0.8 pd=0.8

* VA ISLAND JUNCTION
* The kit's n-well to p-well diode on VA, area only and area with edge; the perimeter part is
* their difference, as in the density bench.
vnw_area sub_area 0 0
xnw_area sub_area a sky130_fd_pr__model__parasitic__diode_pd2nw area=100 perim=0

vnw_edge sub_edge 0 0
xnw_edge sub_edge a sky130_fd_pr__model__parasitic__diode_pd2nw area=100 perim=100

.include sweep.spice
.end
