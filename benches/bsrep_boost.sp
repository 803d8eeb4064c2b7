bsrep_1 and bsrep_4 boost levels, eq. 2 and charge lost per edge, after extraction
* bsrep_1 drives 30 fF. bsrep_4 drives a 500 um segment into the next bsrep_4, whose X drives a
* segment too. A cell of the same kind drives A of each DUT, bsrep_4 through a segment. Each
* island of every cell carries the sidewall junction that the extraction leaves out. The two
* halves run one after the other, each with its own bit time. The post script
* benches/bsrep_boost.py reads the waveform of each half and the pattern from this deck.

.include $ROOT/build/gds/bsrep_1_wells.spice
.include $ROOT/build/gds/bsrep_4_wells.spice
.include $ROOT/build/segment/segment_500um.spice
* on1 and on4 pick the half that runs, and the idle half's inputs stay at their first level. The
* idle half is still simulated: an .if block would drop it, but any .if in the deck stops ngspice
* from ordering the kit's parameters (Undefined parameter [rrdl]).
.param ui=2m on1=1 on4=0

* Ten alternating bits reach the steady-state boost, then 64 zeros, 64 ones and a last zero.
* The post script holds the same bits and checks them against the source.
Vpwr vpwr 0 {vdd}

* BSREP_1 INTO 30 FF
Vin1 s1 0 pwl(
+ 0 0
+ {1*ui} 0 {1*ui+1n} {vdd*on1}
+ {2*ui} {vdd*on1} {2*ui+1n} 0
+ {3*ui} 0 {3*ui+1n} {vdd*on1}
+ {4*ui} {vdd*on1} {4*ui+1n} 0
+ {5*ui} 0 {5*ui+1n} {vdd*on1}
+ {6*ui} {vdd*on1} {6*ui+1n} 0
+ {7*ui} 0 {7*ui+1n} {vdd*on1}
+ {8*ui} {vdd*on1} {8*ui+1n} 0
+ {9*ui} 0 {9*ui+1n} {vdd*on1}
+ {10*ui} {vdd*on1} {10*ui+1n} 0
+ {74*ui} 0 {74*ui+1n} {vdd*on1}
+ {138*ui} {vdd*on1} {138*ui+1n} 0
+ )
Xdrv1 s1 0 vpwr a1 bsrep_1
Cdrv1 a1 0 30f
Xdut1 a1 0 vpwr x1 bsrep_1
Cload1 x1 0 30f
Xdrv1_wells 0 xdrv1.va xdrv1.vbp bsrep_1_wells
Xdut1_wells 0 xdut1.va xdut1.vbp bsrep_1_wells

* BSREP_4 INTO ITS SEGMENT
Vin4 s4 0 pwl(
+ 0 0
+ {1*ui} 0 {1*ui+1n} {vdd*on4}
+ {2*ui} {vdd*on4} {2*ui+1n} 0
+ {3*ui} 0 {3*ui+1n} {vdd*on4}
+ {4*ui} {vdd*on4} {4*ui+1n} 0
+ {5*ui} 0 {5*ui+1n} {vdd*on4}
+ {6*ui} {vdd*on4} {6*ui+1n} 0
+ {7*ui} 0 {7*ui+1n} {vdd*on4}
+ {8*ui} {vdd*on4} {8*ui+1n} 0
+ {9*ui} 0 {9*ui+1n} {vdd*on4}
+ {10*ui} {vdd*on4} {10*ui+1n} 0
+ {74*ui} 0 {74*ui+1n} {vdd*on4}
+ {138*ui} {vdd*on4} {138*ui+1n} 0
+ )
Xdrv4 s4 0 vpwr d4 bsrep_4
Xwire_in4 d4 a4 0 segment_500um
Xdut4 a4 0 vpwr x4 bsrep_4
Xwire_out4 x4 e4 0 segment_500um
Xnext4 e4 0 vpwr n4 bsrep_4
Xwire_next4 n4 f4 0 segment_500um
Xdrv4_wells 0 xdrv4.va xdrv4.vbp bsrep_4_wells
Xdut4_wells 0 xdut4.va xdut4.vbp bsrep_4_wells
Xnext4_wells 0 xnext4.va xnext4.vbp bsrep_4_wells

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* BSREP_1 CALIBRATION
* Alternating bits of 2 ms fit at least ten cell delays at every corner and supply, also with
* CB1 at a quarter. The slower of the second rising and falling delays sets the bit time
* to twenty of them.
alterparam on1 = 1
alterparam on4 = 0
alterparam ui = 2m
reset
tran 1u 9m 0 1u
let half = v(vpwr)[0] / 2
meas tran cal_a_rise when v(a1)=half rise=2
meas tran cal_x_rise when v(x1)=half rise=2
meas tran cal_a_fall when v(a1)=half fall=2
meas tran cal_x_fall when v(x1)=half fall=2
let cal_rise = cal_x_rise - cal_a_rise
let cal_fall = cal_x_fall - cal_a_fall
let ui_new = 20 * cal_rise
if cal_fall > cal_rise
  let ui_new = 20 * cal_fall
end
set ui_value = $&ui_new
alterparam ui = $ui_value
reset

* BSREP_1 SECOND CALIBRATION
* Under fast alternating data a weak boost can leave the cell slower than after 2 ms bits, so
* the delays are taken again at the new bit time, from the seventh and eighth input edges, and
* the slower of the two calibrations sets the bit time of the pattern.
let stop = 10 * ui_new
let step = ui_new / 100
set stop_value = $&stop
set step_value = $&step
tran $step_value $stop_value 0 $step_value
let ui_first = $ui_value
let half = v(vpwr)[0] / 2
meas tran again_a_rise when v(a1)=half rise=4
meas tran again_x_rise when v(x1)=half rise=4
meas tran again_a_fall when v(a1)=half fall=4
meas tran again_x_fall when v(x1)=half fall=4
let ui_new = ui_first
if 20 * (again_x_rise - again_a_rise) > ui_new
  let ui_new = 20 * (again_x_rise - again_a_rise)
end
if 20 * (again_x_fall - again_a_fall) > ui_new
  let ui_new = 20 * (again_x_fall - again_a_fall)
end
* The charge balance of an edge is sensitive to the time step: against ui/100, a step of ui/400
* moved the eq. 2 error by up to 4 points at ss, -40 C, 0.35 V on a trial sizing.
let step = ui_new / 400
let stop = 140 * ui_new
set ui_value = $&ui_new
set step_value = $&step
set stop_value = $&stop
alterparam ui = $ui_value
reset

* BSREP_1 PATTERN
tran $step_value $stop_value 0 $step_value
let source = v(s1)
let a = v(a1)
let x = v(x1)
let va = v(xdut1.va)
let vbp = v(xdut1.vbp)
let vbn = v(xdut1.vbn)
let g = v(xdut1.g)
wrdata boost_bsrep1.txt source a x va vbp vbn g vpwr

* BSREP_4 CALIBRATION
alterparam on4 = 1
alterparam on1 = 0
alterparam ui = 2m
reset
tran 1u 9m 0 1u
let half = v(vpwr)[0] / 2
meas tran cal_a_rise when v(a4)=half rise=2
meas tran cal_x_rise when v(x4)=half rise=2
meas tran cal_a_fall when v(a4)=half fall=2
meas tran cal_x_fall when v(x4)=half fall=2
let cal_rise = cal_x_rise - cal_a_rise
let cal_fall = cal_x_fall - cal_a_fall
let ui_new = 20 * cal_rise
if cal_fall > cal_rise
  let ui_new = 20 * cal_fall
end
set ui_value = $&ui_new
alterparam ui = $ui_value
reset

* BSREP_4 SECOND CALIBRATION
let stop = 10 * ui_new
let step = ui_new / 100
set stop_value = $&stop
set step_value = $&step
tran $step_value $stop_value 0 $step_value
let ui_first = $ui_value
let half = v(vpwr)[0] / 2
meas tran again_a_rise when v(a4)=half rise=4
meas tran again_x_rise when v(x4)=half rise=4
meas tran again_a_fall when v(a4)=half fall=4
meas tran again_x_fall when v(x4)=half fall=4
let ui_new = ui_first
if 20 * (again_x_rise - again_a_rise) > ui_new
  let ui_new = 20 * (again_x_rise - again_a_rise)
end
if 20 * (again_x_fall - again_a_fall) > ui_new
  let ui_new = 20 * (again_x_fall - again_a_fall)
end
let step = ui_new / 400
let stop = 140 * ui_new
set ui_value = $&ui_new
set step_value = $&step
set stop_value = $&stop
alterparam ui = $ui_value
reset

* BSREP_4 PATTERN
tran $step_value $stop_value 0 $step_value
let source = v(s4)
let a = v(a4)
let x = v(x4)
let va = v(xdut4.va)
let vbp = v(xdut4.vbp)
let vbn = v(xdut4.vbn)
let g = v(xdut4.g)
wrdata boost_bsrep4.txt source a x va vbp vbn g vpwr
.endc
.end
