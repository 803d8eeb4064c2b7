bsrep_1 and bsrep_4 rising and falling delay, each into its stated load, after extraction
* bsrep_1 drives 30 fF. bsrep_4 drives a 500 um segment into the next bsrep_4, whose X drives a
* segment too. A cell of the same kind drives A of each DUT, bsrep_4 through a segment, so the
* input edge is the one a chain gives. Each island of every cell carries the sidewall junction
* that the extraction leaves out. The two halves run one after the other.

.include $ROOT/build/gds/bsrep_1_wells.spice
.include $ROOT/build/gds/bsrep_4_wells.spice
.include $ROOT/build/segment/segment_500um.spice
* on1 and on4 pick the half that runs, and the idle half's inputs stay at their first level. The
* idle half is still simulated: an .if block would drop it, but any .if in the deck stops ngspice
* from ordering the kit's parameters (Undefined parameter [rrdl]).
.param ui=2m on1=1 on4=0

Vpwr vpwr 0 {vdd}

* BSREP_1 INTO 30 FF
Vin1 s1 0 pulse(0 {vdd*on1} {ui} 1n 1n {ui-1n} {2*ui})
Xdrv1 s1 0 vpwr a1 bsrep_1
Cdrv1 a1 0 30f
Xdut1 a1 0 vpwr x1 bsrep_1
Cload1 x1 0 30f
Xdrv1_wells 0 xdrv1.va xdrv1.vbp bsrep_1_wells
Xdut1_wells 0 xdut1.va xdut1.vbp bsrep_1_wells

* BSREP_4 INTO ITS SEGMENT
Vin4 s4 0 pulse(0 {vdd*on4} {ui} 1n 1n {ui-1n} {2*ui})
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

* BSREP_1 CALIBRATION
* Alternating bits of 2 ms fit at least ten cell delays at every corner and supply, also with
* CB1 at a quarter. The slower of the second rising and falling delays sets the bit time
* to twenty of them.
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
set ui1_value = $&ui_new

* BSREP_4 CALIBRATION
alterparam on1 = 0
alterparam on4 = 1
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
set ui4_value = $&ui_new

* BSREP_1 STEADY STATE
* Eight alternating bits bring both capacitors to their steady-state boost; the delays are
* taken on the fourth rising and falling input edges.
alterparam on1 = 1
alterparam on4 = 0
alterparam ui = $ui1_value
reset
let ui_new = $ui1_value
let step = ui_new / 2000
let stop = 9 * ui_new
set step_value = $&step
set stop_value = $&stop
tran $step_value $stop_value 0 $step_value
let half = v(vpwr)[0] / 2
meas tran a_rise when v(a1)=half rise=4
meas tran x_rise when v(x1)=half rise=4
meas tran a_fall when v(a1)=half fall=4
meas tran x_fall when v(x1)=half fall=4
let bsrep1_delay_rise_ns = 1e9 * (x_rise - a_rise)
let bsrep1_delay_fall_ns = 1e9 * (x_fall - a_fall)
let delay_mean = (bsrep1_delay_rise_ns + bsrep1_delay_fall_ns) / 2
let bsrep1_skew_pct = 100 * (bsrep1_delay_rise_ns - delay_mean) / delay_mean
let bsrep1_ui_ns = 1e9 * $ui1_value
print bsrep1_delay_rise_ns bsrep1_delay_fall_ns bsrep1_skew_pct bsrep1_ui_ns

* BSREP_4 STEADY STATE
* The delays are read at the pins of the DUT.
alterparam on1 = 0
alterparam on4 = 1
alterparam ui = $ui4_value
reset
let ui_new = $ui4_value
let step = ui_new / 2000
let stop = 9 * ui_new
set step_value = $&step
set stop_value = $&stop
tran $step_value $stop_value 0 $step_value
let half = v(vpwr)[0] / 2
meas tran a_rise when v(a4)=half rise=4
meas tran x_rise when v(x4)=half rise=4
meas tran a_fall when v(a4)=half fall=4
meas tran x_fall when v(x4)=half fall=4
let bsrep4_delay_rise_ns = 1e9 * (x_rise - a_rise)
let bsrep4_delay_fall_ns = 1e9 * (x_fall - a_fall)
let delay_mean = (bsrep4_delay_rise_ns + bsrep4_delay_fall_ns) / 2
let bsrep4_skew_pct = 100 * (bsrep4_delay_rise_ns - delay_mean) / delay_mean
let bsrep4_ui_ns = 1e9 * $ui4_value
print bsrep4_delay_rise_ns bsrep4_delay_fall_ns bsrep4_skew_pct bsrep4_ui_ns
.endc
.end
