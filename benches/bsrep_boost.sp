bsrep_1 boost levels, eq. 2 and charge lost per edge, after extraction
* A second bsrep_1 drives A, so the input edge is the one a chain gives. Each island of both
* cells carries the sidewall junction that the extraction leaves out. The post script
* benches/bsrep_boost.py reads wave.txt, and the pattern from this deck.

.include $ROOT/build/gds/bsrep_1_wells.spice
.param ui=2m

* Ten alternating bits reach the steady-state boost, then 64 zeros, 64 ones and a last zero.
* The post script holds the same bits and checks them against the source.
Vpwr vpwr 0 {vdd}
Vin a0 0 pwl(
+ 0 0
+ {1*ui} 0 {1*ui+1n} {vdd}
+ {2*ui} {vdd} {2*ui+1n} 0
+ {3*ui} 0 {3*ui+1n} {vdd}
+ {4*ui} {vdd} {4*ui+1n} 0
+ {5*ui} 0 {5*ui+1n} {vdd}
+ {6*ui} {vdd} {6*ui+1n} 0
+ {7*ui} 0 {7*ui+1n} {vdd}
+ {8*ui} {vdd} {8*ui+1n} 0
+ {9*ui} 0 {9*ui+1n} {vdd}
+ {10*ui} {vdd} {10*ui+1n} 0
+ {74*ui} 0 {74*ui+1n} {vdd}
+ {138*ui} {vdd} {138*ui+1n} 0
+ )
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
set ui_value = $&ui_new
alterparam ui = $ui_value
reset

* SECOND CALIBRATION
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
meas tran again_a_rise when v(a)=half rise=4
meas tran again_x_rise when v(x)=half rise=4
meas tran again_a_fall when v(a)=half fall=4
meas tran again_x_fall when v(x)=half fall=4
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

* PATTERN
tran $step_value $stop_value 0 $step_value
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata wave.txt v(a0) v(a) v(x) v(xdut.va) v(xdut.vbp) v(xdut.vbn) v(xdut.g) v(vpwr)
.endc
.end
