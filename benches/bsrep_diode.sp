bsrep_1 and bsrep_4 most negative VBN over a boosting pattern, after extraction
* bsrep_1 drives 30 fF. bsrep_4 drives a 500 um segment into the next bsrep_4, whose X drives a
* segment too. A cell of the same kind drives A of each DUT, bsrep_4 through a segment, and each
* island of every cell carries the sidewall junction that the extraction leaves out. The pattern
* is eight alternating bits, 64 ones, 64 zeros and two alternating bits, so the edges out of both
* runs are seen too. The two halves run one after the other. The figures come from
* benches/bsrep_diode.py, which reads the waveforms written here.

.include $ROOT/build/gds/bsrep_1_wells.spice
.include $ROOT/build/gds/bsrep_4_wells.spice
.include $ROOT/build/segment/segment_500um.spice
* on1 and on4 pick the half that runs, and the idle half's inputs stay at their first level. The
* idle half is still simulated: an .if block would drop it, but any .if in the deck stops ngspice
* from ordering the kit's parameters (Undefined parameter [rrdl]).
.param ui=2m on1=1 on4=0
.param edge=1n

Vpwr vpwr 0 {vdd}

* BSREP_1 INTO 30 FF
Vin1 s1 0 pwl(0 0
+ {1*ui} 0 {1*ui+edge} {vdd*on1} {2*ui} {vdd*on1} {2*ui+edge} 0
+ {3*ui} 0 {3*ui+edge} {vdd*on1} {4*ui} {vdd*on1} {4*ui+edge} 0
+ {5*ui} 0 {5*ui+edge} {vdd*on1} {6*ui} {vdd*on1} {6*ui+edge} 0
+ {7*ui} 0 {7*ui+edge} {vdd*on1} {8*ui} {vdd*on1} {8*ui+edge} 0
+ {9*ui} 0 {9*ui+edge} {vdd*on1} {73*ui} {vdd*on1} {73*ui+edge} 0
+ {137*ui} 0 {137*ui+edge} {vdd*on1} {138*ui} {vdd*on1} {138*ui+edge} 0)
Xdrv1 s1 0 vpwr a1 bsrep_1
Cdrv1 a1 0 30f
Xdut1 a1 0 vpwr x1 bsrep_1
Cload1 x1 0 30f
Xdrv1_wells 0 xdrv1.va xdrv1.vbp bsrep_1_wells
Xdut1_wells 0 xdut1.va xdut1.vbp bsrep_1_wells

* BSREP_4 INTO ITS SEGMENT
Vin4 s4 0 pwl(0 0
+ {1*ui} 0 {1*ui+edge} {vdd*on4} {2*ui} {vdd*on4} {2*ui+edge} 0
+ {3*ui} 0 {3*ui+edge} {vdd*on4} {4*ui} {vdd*on4} {4*ui+edge} 0
+ {5*ui} 0 {5*ui+edge} {vdd*on4} {6*ui} {vdd*on4} {6*ui+edge} 0
+ {7*ui} 0 {7*ui+edge} {vdd*on4} {8*ui} {vdd*on4} {8*ui+edge} 0
+ {9*ui} 0 {9*ui+edge} {vdd*on4} {73*ui} {vdd*on4} {73*ui+edge} 0
+ {137*ui} 0 {137*ui+edge} {vdd*on4} {138*ui} {vdd*on4} {138*ui+edge} 0)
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
set numdgt=12
set wr_vecnames

* BSREP_1 CALIBRATION
* Alternating bits of 2 ms fit at least ten cell delays at every corner and supply, also with
* CB1 at a quarter. The slower of the second rising and falling delays sets the bit time
* to twenty of them. Each edge is timed from the source's edge, A from its first crossing
* after it and X from its first crossing after A's, because at tt, 125 C a bsrep_4 output dips
* low for about half a microsecond some 6 us after its input rises, which puts extra
* crossings into a plain count on both A and X.
alterparam on1 = 1
alterparam on4 = 0
alterparam ui = 2m
reset
tran 1u 9m 0 1u
let half = v(vpwr)[0] / 2
meas tran cal_s_rise when v(s1)=half rise=2
meas tran cal_s_fall when v(s1)=half fall=2
set from_rise = $&cal_s_rise
set from_fall = $&cal_s_fall
meas tran cal_a_rise when v(a1)=half rise=1 from=$from_rise
meas tran cal_a_fall when v(a1)=half fall=1 from=$from_fall
set from_rise = $&cal_a_rise
set from_fall = $&cal_a_fall
meas tran cal_x_rise when v(x1)=half rise=1 from=$from_rise
meas tran cal_x_fall when v(x1)=half fall=1 from=$from_fall
let cal_rise = cal_x_rise - cal_a_rise
let cal_fall = cal_x_fall - cal_a_fall
let ui_new = 20 * cal_rise
if cal_fall > cal_rise
  let ui_new = 20 * cal_fall
end
let step = ui_new / 200
let stop = 140 * ui_new
set ui_value = $&ui_new
set step_value = $&step
set stop_value = $&stop
alterparam ui = $ui_value
reset

* BSREP_1 PATTERN
tran $step_value $stop_value 0 $step_value
let source = v(s1)
let vbn = v(xdut1.vbn)
wrdata diode_bsrep1.txt source vbn
let bsrep1_ui_ns = 1e9 * $ui_value
print bsrep1_ui_ns

* BSREP_4 CALIBRATION
alterparam on4 = 1
alterparam on1 = 0
alterparam ui = 2m
reset
tran 1u 9m 0 1u
let half = v(vpwr)[0] / 2
meas tran cal_s_rise when v(s4)=half rise=2
meas tran cal_s_fall when v(s4)=half fall=2
set from_rise = $&cal_s_rise
set from_fall = $&cal_s_fall
meas tran cal_a_rise when v(a4)=half rise=1 from=$from_rise
meas tran cal_a_fall when v(a4)=half fall=1 from=$from_fall
set from_rise = $&cal_a_rise
set from_fall = $&cal_a_fall
meas tran cal_x_rise when v(x4)=half rise=1 from=$from_rise
meas tran cal_x_fall when v(x4)=half fall=1 from=$from_fall
let cal_rise = cal_x_rise - cal_a_rise
let cal_fall = cal_x_fall - cal_a_fall
let ui_new = 20 * cal_rise
if cal_fall > cal_rise
  let ui_new = 20 * cal_fall
end
let step = ui_new / 200
let stop = 140 * ui_new
set ui_value = $&ui_new
set step_value = $&step
set stop_value = $&stop
alterparam ui = $ui_value
reset

* BSREP_4 PATTERN
tran $step_value $stop_value 0 $step_value
let source = v(s4)
let vbn = v(xdut4.vbn)
wrdata diode_bsrep4.txt source vbn
let bsrep4_ui_ns = 1e9 * $ui_value
print bsrep4_ui_ns
.endc
.end
