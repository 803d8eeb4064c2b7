bsrep_1 voltages across the gate oxides over a boosting pattern, after extraction
* A second bsrep_1 drives A, and each island of both cells carries the sidewall junction that the
* extraction leaves out. The pattern is eight alternating bits, 16 ones, 16 zeros and two
* alternating bits. The figure comes from benches/bsrep_stress.py, which reads the waveform
* written here.

.include $ROOT/build/gds/bsrep_1_wells.spice
.param ui=2m
.param edge=1n

Vpwr vpwr 0 {vdd}
Vin a0 0 pwl(0 0
+ {1*ui} 0 {1*ui+edge} {vdd} {2*ui} {vdd} {2*ui+edge} 0
+ {3*ui} 0 {3*ui+edge} {vdd} {4*ui} {vdd} {4*ui+edge} 0
+ {5*ui} 0 {5*ui+edge} {vdd} {6*ui} {vdd} {6*ui+edge} 0
+ {7*ui} 0 {7*ui+edge} {vdd} {8*ui} {vdd} {8*ui+edge} 0
+ {9*ui} 0 {9*ui+edge} {vdd} {25*ui} {vdd} {25*ui+edge} 0
+ {41*ui} 0 {41*ui+edge} {vdd} {42*ui} {vdd} {42*ui+edge} 0)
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
let step = ui_new / 200
let stop = 44 * ui_new
set ui_value = $&ui_new
set step_value = $&step
set stop_value = $&stop
alterparam ui = $ui_value
reset

* PATTERN
* VGND is node 0, so it has no column.
tran $step_value $stop_value 0 $step_value
set wr_singlescale
set numdgt=12
set wr_vecnames
wrdata bsrep_stress.txt v(a) v(x) v(vpwr) v(xdut.va) v(xdut.vbp) v(xdut.vbn) v(xdut.g)
let ui_ns = 1e9 * $ui_value
print ui_ns
.endc
.end
