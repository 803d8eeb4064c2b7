bsrep_1 and bsrep_4 intersymbol interference, runs of 4, 16 and 64 equal bits before an isolated bit
* bsrep_1 drives 30 fF. bsrep_4 drives a 500 um segment into the next bsrep_4, whose X drives a
* segment too. A cell of the same kind drives A of each DUT, bsrep_4 through a segment, so the
* input edge is the one a chain gives. Each island of every cell carries the sidewall junction
* that the extraction leaves out. The two halves run one after the other, each at a bit time of
* ten of its own cell delays.

.include $ROOT/build/gds/bsrep_1_wells.spice
.include $ROOT/build/gds/bsrep_4_wells.spice
.include $ROOT/build/segment/segment_500um.spice
* on1 and on4 pick the half that runs, and the idle half's inputs stay at their first level. The
* idle half is still simulated: an .if block would drop it, but any .if in the deck stops ngspice
* from ordering the kit's parameters (Undefined parameter [rrdl]).
.param ui=2m edge=1n on1=1 on4=0

Vpwr vpwr 0 {vdd}

* BSREP_1 INTO 30 FF
Xdrv1 s1 0 vpwr a1 bsrep_1
Cdrv1 a1 0 30f
Xdut1 a1 0 vpwr x1 bsrep_1
Cload1 x1 0 30f
Xdrv1_wells 0 xdrv1.va xdrv1.vbp bsrep_1_wells
Xdut1_wells 0 xdut1.va xdut1.vbp bsrep_1_wells

* BSREP_4 INTO ITS SEGMENT
Xdrv4 s4 0 vpwr d4 bsrep_4
Xwire_in4 d4 a4 0 segment_500um
Xdut4 a4 0 vpwr x4 bsrep_4
Xwire_out4 x4 e4 0 segment_500um
Xnext4 e4 0 vpwr n4 bsrep_4
Xwire_next4 n4 f4 0 segment_500um
Xdrv4_wells 0 xdrv4.va xdrv4.vbp bsrep_4_wells
Xdut4_wells 0 xdut4.va xdut4.vbp bsrep_4_wells
Xnext4_wells 0 xnext4.va xnext4.vbp bsrep_4_wells

* PATTERN
* Bit k spans k to k+1 UI and the input idles low before bit 1. Every point scales with ui, so
* alterparam moves the whole pattern. Both sources carry the same bits.
Vin1 s1 0 pwl(0 0
* nine alternating bits
+ {1*ui} 0 {1*ui+edge} {vdd*on1} {2*ui} {vdd*on1} {2*ui+edge} 0 {3*ui} 0 {3*ui+edge} {vdd*on1}
+ {4*ui} {vdd*on1} {4*ui+edge} 0 {5*ui} 0 {5*ui+edge} {vdd*on1} {6*ui} {vdd*on1} {6*ui+edge} 0
+ {7*ui} 0 {7*ui+edge} {vdd*on1} {8*ui} {vdd*on1} {8*ui+edge} 0 {9*ui} 0 {9*ui+edge} {vdd*on1}
* 4 low bits, isolated high bit
+ {10*ui} {vdd*on1} {10*ui+edge} 0 {14*ui} 0 {14*ui+edge} {vdd*on1} {15*ui} {vdd*on1} {15*ui+edge} 0
* 16 low bits, isolated high bit
+ {31*ui} 0 {31*ui+edge} {vdd*on1} {32*ui} {vdd*on1} {32*ui+edge} 0
* 64 low bits, isolated high bit, 2 low bits
+ {96*ui} 0 {96*ui+edge} {vdd*on1} {97*ui} {vdd*on1} {97*ui+edge} 0
* 4 high bits, isolated low bit
+ {99*ui} 0 {99*ui+edge} {vdd*on1} {103*ui} {vdd*on1} {103*ui+edge} 0 {104*ui} 0 {104*ui+edge} {vdd*on1}
* 16 high bits, isolated low bit
+ {120*ui} {vdd*on1} {120*ui+edge} 0 {121*ui} 0 {121*ui+edge} {vdd*on1}
* 64 high bits, isolated low bit, 2 high bits
+ {185*ui} {vdd*on1} {185*ui+edge} 0 {186*ui} 0 {186*ui+edge} {vdd*on1})

Vin4 s4 0 pwl(0 0
* nine alternating bits
+ {1*ui} 0 {1*ui+edge} {vdd*on4} {2*ui} {vdd*on4} {2*ui+edge} 0 {3*ui} 0 {3*ui+edge} {vdd*on4}
+ {4*ui} {vdd*on4} {4*ui+edge} 0 {5*ui} 0 {5*ui+edge} {vdd*on4} {6*ui} {vdd*on4} {6*ui+edge} 0
+ {7*ui} 0 {7*ui+edge} {vdd*on4} {8*ui} {vdd*on4} {8*ui+edge} 0 {9*ui} 0 {9*ui+edge} {vdd*on4}
* 4 low bits, isolated high bit
+ {10*ui} {vdd*on4} {10*ui+edge} 0 {14*ui} 0 {14*ui+edge} {vdd*on4} {15*ui} {vdd*on4} {15*ui+edge} 0
* 16 low bits, isolated high bit
+ {31*ui} 0 {31*ui+edge} {vdd*on4} {32*ui} {vdd*on4} {32*ui+edge} 0
* 64 low bits, isolated high bit, 2 low bits
+ {96*ui} 0 {96*ui+edge} {vdd*on4} {97*ui} {vdd*on4} {97*ui+edge} 0
* 4 high bits, isolated low bit
+ {99*ui} 0 {99*ui+edge} {vdd*on4} {103*ui} {vdd*on4} {103*ui+edge} 0 {104*ui} 0 {104*ui+edge} {vdd*on4}
* 16 high bits, isolated low bit
+ {120*ui} {vdd*on4} {120*ui+edge} 0 {121*ui} 0 {121*ui+edge} {vdd*on4}
* 64 high bits, isolated low bit, 2 high bits
+ {185*ui} {vdd*on4} {185*ui+edge} 0 {186*ui} 0 {186*ui+edge} {vdd*on4})

.control
set num_threads=1
* wrdata keeps nine digits by default, which cannot tell apart the short steps at a source edge late
* in a long run.
set numdgt=12

* BSREP_1 CALIBRATION
* Alternating bits of 2 ms fit at least ten cell delays at every corner and supply, also with
* CB1 at a quarter. The mean of the second rising and falling delays is the cell delay,
* and the bit time is ten of them.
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
let ui_new = 10 * (cal_rise + cal_fall) / 2
let step = ui_new / 200
let stop = 188 * ui_new
set ui_value = $&ui_new
set step_value = $&step
set stop_value = $&stop
alterparam ui = $ui_value
reset

* BSREP_1 PATTERN RUN
* A step of ui/200 keeps the spread within 0.001 UI of a run at ui/1000 at tt, 25 C.
tran $step_value $stop_value 0 $step_value
wrdata isi_bsrep1.txt v(vpwr) v(s1) v(a1) v(x1)
echo ui = $ui_value > ui_bsrep1.txt
let bsrep1_ui_ns = 1e9 * $ui_value
print bsrep1_ui_ns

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
let ui_new = 10 * (cal_rise + cal_fall) / 2
let step = ui_new / 200
let stop = 188 * ui_new
set ui_value = $&ui_new
set step_value = $&step
set stop_value = $&stop
alterparam ui = $ui_value
reset

* BSREP_4 PATTERN RUN
tran $step_value $stop_value 0 $step_value
wrdata isi_bsrep4.txt v(vpwr) v(s4) v(a4) v(x4)
echo ui = $ui_value > ui_bsrep4.txt
let bsrep4_ui_ns = 1e9 * $ui_value
print bsrep4_ui_ns
.endc
.end
