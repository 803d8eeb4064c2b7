bsrep_1 and bsrep_4 first and second edges after a stand-by, after extraction
* Each chain starts from the DC operating point with its input held, one low and one high, and
* then carries alternating data. bsrep_1 drives 30 fF. bsrep_4 drives a 500 um segment into the
* next bsrep_4, whose X drives a segment too. A cell of the same kind drives A of each DUT,
* bsrep_4 through a segment, and stands by as well. Each island of every cell carries the
* sidewall junction that the extraction leaves out. The two halves run one after the other.

.include $ROOT/build/gds/bsrep_1_wells.spice
.include $ROOT/build/gds/bsrep_4_wells.spice
.include $ROOT/build/segment/segment_500um.spice
* on1 and on4 pick the half that runs, and the idle half's inputs stay at their first level. The
* idle half is still simulated: an .if block would drop it, but any .if in the deck stops ngspice
* from ordering the kit's parameters (Undefined parameter [rrdl]).
.param ui=2m on1=1 on4=0

Vpwr vpwr 0 {vdd}

* BSREP_1 HELD LOW
Vlow1 low1 0 pulse(0 {vdd*on1} {ui} 1n 1n {ui-1n} {2*ui})
Xdrv1_low low1 0 vpwr a1_low bsrep_1
Cdrv1_low a1_low 0 30f
Xdut1_low a1_low 0 vpwr x1_low bsrep_1
Cload1_low x1_low 0 30f
Xdrv1_low_wells 0 xdrv1_low.va xdrv1_low.vbp bsrep_1_wells
Xdut1_low_wells 0 xdut1_low.va xdut1_low.vbp bsrep_1_wells

* BSREP_1 HELD HIGH
Vhigh1 high1 0 pulse({vdd} {vdd*(1-on1)} {ui} 1n 1n {ui-1n} {2*ui})
Xdrv1_high high1 0 vpwr a1_high bsrep_1
Cdrv1_high a1_high 0 30f
Xdut1_high a1_high 0 vpwr x1_high bsrep_1
Cload1_high x1_high 0 30f
Xdrv1_high_wells 0 xdrv1_high.va xdrv1_high.vbp bsrep_1_wells
Xdut1_high_wells 0 xdut1_high.va xdut1_high.vbp bsrep_1_wells

* BSREP_4 HELD LOW
Vlow4 low4 0 pulse(0 {vdd*on4} {ui} 1n 1n {ui-1n} {2*ui})
Xdrv4_low low4 0 vpwr d4_low bsrep_4
Xwire_in4_low d4_low a4_low 0 segment_500um
Xdut4_low a4_low 0 vpwr x4_low bsrep_4
Xwire_out4_low x4_low e4_low 0 segment_500um
Xnext4_low e4_low 0 vpwr n4_low bsrep_4
Xwire_next4_low n4_low f4_low 0 segment_500um
Xdrv4_low_wells 0 xdrv4_low.va xdrv4_low.vbp bsrep_4_wells
Xdut4_low_wells 0 xdut4_low.va xdut4_low.vbp bsrep_4_wells
Xnext4_low_wells 0 xnext4_low.va xnext4_low.vbp bsrep_4_wells

* BSREP_4 HELD HIGH
Vhigh4 high4 0 pulse({vdd} {vdd*(1-on4)} {ui} 1n 1n {ui-1n} {2*ui})
Xdrv4_high high4 0 vpwr d4_high bsrep_4
Xwire_in4_high d4_high a4_high 0 segment_500um
Xdut4_high a4_high 0 vpwr x4_high bsrep_4
Xwire_out4_high x4_high e4_high 0 segment_500um
Xnext4_high e4_high 0 vpwr n4_high bsrep_4
Xwire_next4_high n4_high f4_high 0 segment_500um
Xdrv4_high_wells 0 xdrv4_high.va xdrv4_high.vbp bsrep_4_wells
Xdut4_high_wells 0 xdut4_high.va xdut4_high.vbp bsrep_4_wells
Xnext4_high_wells 0 xnext4_high.va xnext4_high.vbp bsrep_4_wells

.control
set num_threads=1
* wrdata keeps nine digits by default, which cannot tell apart the short steps at a source edge late
* in a long run.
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
meas tran cal_a_rise when v(a1_low)=half rise=2
meas tran cal_x_rise when v(x1_low)=half rise=2
meas tran cal_a_fall when v(a1_low)=half fall=2
meas tran cal_x_fall when v(x1_low)=half fall=2
let cal_rise = cal_x_rise - cal_a_rise
let cal_fall = cal_x_fall - cal_a_fall
let ui_new = 20 * cal_rise
if cal_fall > cal_rise
  let ui_new = 20 * cal_fall
end
let step = ui_new / 500
let stop = 12 * ui_new
set ui_value = $&ui_new
set step_value = $&step
set stop_value = $&stop
alterparam ui = $ui_value
reset

* BSREP_1 STAND-BY AND STEADY STATE
* No uic, so the run starts from the operating point with both inputs held for one bit. The
* first two edges are the ones after the stand-by, and the last two of the eleven give the
* steady-state delays.
tran $step_value $stop_value 0 $step_value
wrdata standby_bsrep1.txt v(vpwr) v(a1_low) v(x1_low) v(a1_high) v(x1_high)
let bsrep1_ui_ns = 1e9 * $ui_value
print bsrep1_ui_ns

* BSREP_4 CALIBRATION
alterparam on4 = 1
alterparam on1 = 0
alterparam ui = 2m
reset
tran 1u 9m 0 1u
let half = v(vpwr)[0] / 2
meas tran cal_a_rise when v(a4_low)=half rise=2
meas tran cal_x_rise when v(x4_low)=half rise=2
meas tran cal_a_fall when v(a4_low)=half fall=2
meas tran cal_x_fall when v(x4_low)=half fall=2
let cal_rise = cal_x_rise - cal_a_rise
let cal_fall = cal_x_fall - cal_a_fall
let ui_new = 20 * cal_rise
if cal_fall > cal_rise
  let ui_new = 20 * cal_fall
end
let step = ui_new / 500
let stop = 12 * ui_new
set ui_value = $&ui_new
set step_value = $&step
set stop_value = $&stop
alterparam ui = $ui_value
reset

* BSREP_4 STAND-BY AND STEADY STATE
tran $step_value $stop_value 0 $step_value
wrdata standby_bsrep4.txt v(vpwr) v(a4_low) v(x4_low) v(a4_high) v(x4_high)
let bsrep4_ui_ns = 1e9 * $ui_value
print bsrep4_ui_ns
.endc
.end
