bsrep_1 rising and falling delay into 30 fF, after extraction
* A second bsrep_1 drives A, so the input edge is the one a chain gives. Each island of both
* cells carries the sidewall junction that the extraction leaves out.

.include $ROOT/build/gds/bsrep_1_wells.spice
.param ui=2m

Vpwr vpwr 0 {vdd}
Vin a0 0 pulse(0 {vdd} {ui} 1n 1n {ui-1n} {2*ui})
Xdrv a0 0 vpwr a bsrep_1
Cdrv a 0 30f
Xdut a 0 vpwr x bsrep_1
Cload x 0 30f
Xdrv_wells 0 xdrv.va xdrv.vbp bsrep_1_wells
Xdut_wells 0 xdut.va xdut.vbp bsrep_1_wells

.control
set num_threads=1

* CALIBRATION
* Alternating bits of 2 ms fit at least ten cell delays at every corner and supply, also with
* CB1 at a quarter. The slower of the second rising and falling delays sets the bit time
* to twenty of them.
tran 1u 9m 0 1u
let half = v(vpwr)[0] / 2
meas tran cal_a_rise when v(a)=half rise=2
meas tran cal_x_rise when v(x)=half rise=2
meas tran cal_a_fall when v(a)=half fall=2
meas tran cal_x_fall when v(x)=half fall=2
let cal_rise = cal_x_rise - cal_a_rise
let cal_fall = cal_x_fall - cal_a_fall
let ui_new = 20 * cal_rise
if cal_fall > cal_rise
  let ui_new = 20 * cal_fall
end
let step = ui_new / 2000
let stop = 9 * ui_new
set ui_value = $&ui_new
set step_value = $&step
set stop_value = $&stop
alterparam ui = $ui_value
reset

* STEADY STATE
* Eight alternating bits bring both capacitors to their steady-state boost; the delays are
* taken on the fourth rising and falling input edges.
tran $step_value $stop_value 0 $step_value
let half = v(vpwr)[0] / 2
meas tran a_rise when v(a)=half rise=4
meas tran x_rise when v(x)=half rise=4
meas tran a_fall when v(a)=half fall=4
meas tran x_fall when v(x)=half fall=4
let delay_rise_ns = 1e9 * (x_rise - a_rise)
let delay_fall_ns = 1e9 * (x_fall - a_fall)
let delay_mean = (delay_rise_ns + delay_fall_ns) / 2
let skew_pct = 100 * (delay_rise_ns - delay_mean) / delay_mean
let ui_ns = 1e9 * $ui_value
print delay_rise_ns delay_fall_ns skew_pct ui_ns
.endc
.end
