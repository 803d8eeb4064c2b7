bsrep_1 intersymbol interference, runs of 4, 16 and 64 equal bits before an isolated bit
* A second bsrep_1 drives A, so the input edge is the one a chain gives. Each island of both
* cells carries the sidewall junction that the extraction leaves out.

.include $ROOT/build/gds/bsrep_1_wells.spice
.param ui=2m edge=1n

Vpwr vpwr 0 {vdd}
Xdrv a0 0 vpwr a bsrep_1
Cdrv a 0 30f
Xdut a 0 vpwr x bsrep_1
Cload x 0 30f
Xdrv_wells 0 xdrv.va xdrv.vbp bsrep_1_wells
Xdut_wells 0 xdut.va xdut.vbp bsrep_1_wells

* PATTERN
* Bit k spans k to k+1 UI and the input idles low before bit 1. Every point scales with ui, so
* alterparam moves the whole pattern.
Vin a0 0 pwl(0 0
* nine alternating bits
+ {1*ui} 0 {1*ui+edge} {vdd} {2*ui} {vdd} {2*ui+edge} 0 {3*ui} 0 {3*ui+edge} {vdd}
+ {4*ui} {vdd} {4*ui+edge} 0 {5*ui} 0 {5*ui+edge} {vdd} {6*ui} {vdd} {6*ui+edge} 0
+ {7*ui} 0 {7*ui+edge} {vdd} {8*ui} {vdd} {8*ui+edge} 0 {9*ui} 0 {9*ui+edge} {vdd}
* 4 low bits, isolated high bit
+ {10*ui} {vdd} {10*ui+edge} 0 {14*ui} 0 {14*ui+edge} {vdd} {15*ui} {vdd} {15*ui+edge} 0
* 16 low bits, isolated high bit
+ {31*ui} 0 {31*ui+edge} {vdd} {32*ui} {vdd} {32*ui+edge} 0
* 64 low bits, isolated high bit, 2 low bits
+ {96*ui} 0 {96*ui+edge} {vdd} {97*ui} {vdd} {97*ui+edge} 0
* 4 high bits, isolated low bit
+ {99*ui} 0 {99*ui+edge} {vdd} {103*ui} {vdd} {103*ui+edge} 0 {104*ui} 0 {104*ui+edge} {vdd}
* 16 high bits, isolated low bit
+ {120*ui} {vdd} {120*ui+edge} 0 {121*ui} 0 {121*ui+edge} {vdd}
* 64 high bits, isolated low bit, 2 high bits
+ {185*ui} {vdd} {185*ui+edge} 0 {186*ui} 0 {186*ui+edge} {vdd})

.control
set num_threads=1
* wrdata keeps nine digits by default, which cannot tell apart the short steps at a source edge late
* in a long run.
set numdgt=12

* CALIBRATION
* Alternating bits of 2 ms fit at least ten cell delays at every corner and supply, also with
* CB1 at a quarter. The mean of the second rising and falling delays is the cell delay,
* and the bit time is ten of them.
tran 1u 9m 0 1u
let half = v(vpwr)[0] / 2
meas tran cal_a_rise when v(a)=half rise=2
meas tran cal_x_rise when v(x)=half rise=2
meas tran cal_a_fall when v(a)=half fall=2
meas tran cal_x_fall when v(x)=half fall=2
let cal_rise = cal_x_rise - cal_a_rise
let cal_fall = cal_x_fall - cal_a_fall
let ui_new = 10 * (cal_rise + cal_fall) / 2
let step = ui_new / 200
let stop = 188 * ui_new
set ui_value = $&ui_new
set step_value = $&step
set stop_value = $&stop
alterparam ui = $ui_value
reset

* PATTERN RUN
* A step of ui/200 keeps the spread within 0.001 UI of a run at ui/1000 at tt, 25 C.
tran $step_value $stop_value 0 $step_value
wrdata isi.txt v(vpwr) v(a0) v(a) v(x)
echo ui = $ui_value > ui.txt
let ui_ns = 1e9 * $ui_value
print ui_ns
.endc
.end
