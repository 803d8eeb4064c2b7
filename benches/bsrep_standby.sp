bsrep_1 first and second edges after a stand-by, after extraction
* Each chain starts from the DC operating point with its input held, one low and one high, and
* then carries alternating data. A second bsrep_1 drives A of each DUT and stands by as well.
* Each island of every cell carries the sidewall junction that the extraction leaves out.

.include $ROOT/build/gds/bsrep_1_wells.spice
.param ui=2m

Vpwr vpwr 0 {vdd}

* HELD LOW
Vlow low 0 pulse(0 {vdd} {ui} 1n 1n {ui-1n} {2*ui})
Xdrv_low low 0 vpwr a_low bsrep_1
Cdrv_low a_low 0 30f
Xdut_low a_low 0 vpwr x_low bsrep_1
Cload_low x_low 0 30f
Xdrv_low_wells 0 xdrv_low.va xdrv_low.vbp bsrep_1_wells
Xdut_low_wells 0 xdut_low.va xdut_low.vbp bsrep_1_wells

* HELD HIGH
Vhigh high 0 pulse({vdd} 0 {ui} 1n 1n {ui-1n} {2*ui})
Xdrv_high high 0 vpwr a_high bsrep_1
Cdrv_high a_high 0 30f
Xdut_high a_high 0 vpwr x_high bsrep_1
Cload_high x_high 0 30f
Xdrv_high_wells 0 xdrv_high.va xdrv_high.vbp bsrep_1_wells
Xdut_high_wells 0 xdut_high.va xdut_high.vbp bsrep_1_wells

.control
set num_threads=1
* wrdata keeps nine digits by default, which cannot tell apart the short steps at a source edge late
* in a long run.
set numdgt=12

* CALIBRATION
* Alternating bits of 2 ms fit at least ten cell delays at every corner and supply, also with
* CB1 at a quarter. The slower of the second rising and falling delays sets the bit time
* to twenty of them.
tran 1u 9m 0 1u
let half = v(vpwr)[0] / 2
meas tran cal_a_rise when v(a_low)=half rise=2
meas tran cal_x_rise when v(x_low)=half rise=2
meas tran cal_a_fall when v(a_low)=half fall=2
meas tran cal_x_fall when v(x_low)=half fall=2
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

* STAND-BY AND STEADY STATE
* No uic, so the run starts from the operating point with both inputs held for one bit. The
* first two edges are the ones after the stand-by, and the last two of the eleven give the
* steady-state delays.
tran $step_value $stop_value 0 $step_value
wrdata standby.txt v(vpwr) v(a_low) v(x_low) v(a_high) v(x_high)
let ui_ns = 1e9 * $ui_value
print ui_ns
.endc
.end
