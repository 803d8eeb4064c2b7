bsrep_1 and bsrep_4 held levels of ten-stage chains, input held high and low
* Leakage of MPD into G must not lift G far enough to pull X off its rail, stage after stage.
* A level that sags a few percent a stage can still flip a later stage, so each chain is as
* long as the paper's ten segments. bsrep_1 stages drive 30 fF, bsrep_4 stages a 500 um segment
* into the next stage, and every stage carries the sidewall junction of its n-well islands.

.include $ROOT/build/gds/bsrep_1_wells.spice
.include $ROOT/build/gds/bsrep_4_wells.spice
.include $ROOT/build/segment/segment_500um.spice

Vpwr vpwr 0 {vdd}
Vhigh high 0 {vdd}
Vlow low 0 0

* BSREP_1 CHAIN WITH THE INPUT HELD HIGH
Xhigh1_1 high 0 vpwr high1_1 bsrep_1
Xhigh1_1_wells 0 xhigh1_1.va xhigh1_1.vbp bsrep_1_wells
Chigh1_1 high1_1 0 30f
Xhigh1_2 high1_1 0 vpwr high1_2 bsrep_1
Xhigh1_2_wells 0 xhigh1_2.va xhigh1_2.vbp bsrep_1_wells
Chigh1_2 high1_2 0 30f
Xhigh1_3 high1_2 0 vpwr high1_3 bsrep_1
Xhigh1_3_wells 0 xhigh1_3.va xhigh1_3.vbp bsrep_1_wells
Chigh1_3 high1_3 0 30f
Xhigh1_4 high1_3 0 vpwr high1_4 bsrep_1
Xhigh1_4_wells 0 xhigh1_4.va xhigh1_4.vbp bsrep_1_wells
Chigh1_4 high1_4 0 30f
Xhigh1_5 high1_4 0 vpwr high1_5 bsrep_1
Xhigh1_5_wells 0 xhigh1_5.va xhigh1_5.vbp bsrep_1_wells
Chigh1_5 high1_5 0 30f
Xhigh1_6 high1_5 0 vpwr high1_6 bsrep_1
Xhigh1_6_wells 0 xhigh1_6.va xhigh1_6.vbp bsrep_1_wells
Chigh1_6 high1_6 0 30f
Xhigh1_7 high1_6 0 vpwr high1_7 bsrep_1
Xhigh1_7_wells 0 xhigh1_7.va xhigh1_7.vbp bsrep_1_wells
Chigh1_7 high1_7 0 30f
Xhigh1_8 high1_7 0 vpwr high1_8 bsrep_1
Xhigh1_8_wells 0 xhigh1_8.va xhigh1_8.vbp bsrep_1_wells
Chigh1_8 high1_8 0 30f
Xhigh1_9 high1_8 0 vpwr high1_9 bsrep_1
Xhigh1_9_wells 0 xhigh1_9.va xhigh1_9.vbp bsrep_1_wells
Chigh1_9 high1_9 0 30f
Xhigh1_10 high1_9 0 vpwr high1_10 bsrep_1
Xhigh1_10_wells 0 xhigh1_10.va xhigh1_10.vbp bsrep_1_wells
Chigh1_10 high1_10 0 30f

* BSREP_1 CHAIN WITH THE INPUT HELD LOW
Xlow1_1 low 0 vpwr low1_1 bsrep_1
Xlow1_1_wells 0 xlow1_1.va xlow1_1.vbp bsrep_1_wells
Clow1_1 low1_1 0 30f
Xlow1_2 low1_1 0 vpwr low1_2 bsrep_1
Xlow1_2_wells 0 xlow1_2.va xlow1_2.vbp bsrep_1_wells
Clow1_2 low1_2 0 30f
Xlow1_3 low1_2 0 vpwr low1_3 bsrep_1
Xlow1_3_wells 0 xlow1_3.va xlow1_3.vbp bsrep_1_wells
Clow1_3 low1_3 0 30f
Xlow1_4 low1_3 0 vpwr low1_4 bsrep_1
Xlow1_4_wells 0 xlow1_4.va xlow1_4.vbp bsrep_1_wells
Clow1_4 low1_4 0 30f
Xlow1_5 low1_4 0 vpwr low1_5 bsrep_1
Xlow1_5_wells 0 xlow1_5.va xlow1_5.vbp bsrep_1_wells
Clow1_5 low1_5 0 30f
Xlow1_6 low1_5 0 vpwr low1_6 bsrep_1
Xlow1_6_wells 0 xlow1_6.va xlow1_6.vbp bsrep_1_wells
Clow1_6 low1_6 0 30f
Xlow1_7 low1_6 0 vpwr low1_7 bsrep_1
Xlow1_7_wells 0 xlow1_7.va xlow1_7.vbp bsrep_1_wells
Clow1_7 low1_7 0 30f
Xlow1_8 low1_7 0 vpwr low1_8 bsrep_1
Xlow1_8_wells 0 xlow1_8.va xlow1_8.vbp bsrep_1_wells
Clow1_8 low1_8 0 30f
Xlow1_9 low1_8 0 vpwr low1_9 bsrep_1
Xlow1_9_wells 0 xlow1_9.va xlow1_9.vbp bsrep_1_wells
Clow1_9 low1_9 0 30f
Xlow1_10 low1_9 0 vpwr low1_10 bsrep_1
Xlow1_10_wells 0 xlow1_10.va xlow1_10.vbp bsrep_1_wells
Clow1_10 low1_10 0 30f

* BSREP_4 CHAIN WITH THE INPUT HELD HIGH
Xhigh4_1 high 0 vpwr high4_1 bsrep_4
Xhigh4_1_wells 0 xhigh4_1.va xhigh4_1.vbp bsrep_4_wells
Xhigh4_1_wire high4_1 high4_1_far 0 segment_500um
Xhigh4_2 high4_1_far 0 vpwr high4_2 bsrep_4
Xhigh4_2_wells 0 xhigh4_2.va xhigh4_2.vbp bsrep_4_wells
Xhigh4_2_wire high4_2 high4_2_far 0 segment_500um
Xhigh4_3 high4_2_far 0 vpwr high4_3 bsrep_4
Xhigh4_3_wells 0 xhigh4_3.va xhigh4_3.vbp bsrep_4_wells
Xhigh4_3_wire high4_3 high4_3_far 0 segment_500um
Xhigh4_4 high4_3_far 0 vpwr high4_4 bsrep_4
Xhigh4_4_wells 0 xhigh4_4.va xhigh4_4.vbp bsrep_4_wells
Xhigh4_4_wire high4_4 high4_4_far 0 segment_500um
Xhigh4_5 high4_4_far 0 vpwr high4_5 bsrep_4
Xhigh4_5_wells 0 xhigh4_5.va xhigh4_5.vbp bsrep_4_wells
Xhigh4_5_wire high4_5 high4_5_far 0 segment_500um
Xhigh4_6 high4_5_far 0 vpwr high4_6 bsrep_4
Xhigh4_6_wells 0 xhigh4_6.va xhigh4_6.vbp bsrep_4_wells
Xhigh4_6_wire high4_6 high4_6_far 0 segment_500um
Xhigh4_7 high4_6_far 0 vpwr high4_7 bsrep_4
Xhigh4_7_wells 0 xhigh4_7.va xhigh4_7.vbp bsrep_4_wells
Xhigh4_7_wire high4_7 high4_7_far 0 segment_500um
Xhigh4_8 high4_7_far 0 vpwr high4_8 bsrep_4
Xhigh4_8_wells 0 xhigh4_8.va xhigh4_8.vbp bsrep_4_wells
Xhigh4_8_wire high4_8 high4_8_far 0 segment_500um
Xhigh4_9 high4_8_far 0 vpwr high4_9 bsrep_4
Xhigh4_9_wells 0 xhigh4_9.va xhigh4_9.vbp bsrep_4_wells
Xhigh4_9_wire high4_9 high4_9_far 0 segment_500um
Xhigh4_10 high4_9_far 0 vpwr high4_10 bsrep_4
Xhigh4_10_wells 0 xhigh4_10.va xhigh4_10.vbp bsrep_4_wells
Xhigh4_10_wire high4_10 high4_10_far 0 segment_500um

* BSREP_4 CHAIN WITH THE INPUT HELD LOW
Xlow4_1 low 0 vpwr low4_1 bsrep_4
Xlow4_1_wells 0 xlow4_1.va xlow4_1.vbp bsrep_4_wells
Xlow4_1_wire low4_1 low4_1_far 0 segment_500um
Xlow4_2 low4_1_far 0 vpwr low4_2 bsrep_4
Xlow4_2_wells 0 xlow4_2.va xlow4_2.vbp bsrep_4_wells
Xlow4_2_wire low4_2 low4_2_far 0 segment_500um
Xlow4_3 low4_2_far 0 vpwr low4_3 bsrep_4
Xlow4_3_wells 0 xlow4_3.va xlow4_3.vbp bsrep_4_wells
Xlow4_3_wire low4_3 low4_3_far 0 segment_500um
Xlow4_4 low4_3_far 0 vpwr low4_4 bsrep_4
Xlow4_4_wells 0 xlow4_4.va xlow4_4.vbp bsrep_4_wells
Xlow4_4_wire low4_4 low4_4_far 0 segment_500um
Xlow4_5 low4_4_far 0 vpwr low4_5 bsrep_4
Xlow4_5_wells 0 xlow4_5.va xlow4_5.vbp bsrep_4_wells
Xlow4_5_wire low4_5 low4_5_far 0 segment_500um
Xlow4_6 low4_5_far 0 vpwr low4_6 bsrep_4
Xlow4_6_wells 0 xlow4_6.va xlow4_6.vbp bsrep_4_wells
Xlow4_6_wire low4_6 low4_6_far 0 segment_500um
Xlow4_7 low4_6_far 0 vpwr low4_7 bsrep_4
Xlow4_7_wells 0 xlow4_7.va xlow4_7.vbp bsrep_4_wells
Xlow4_7_wire low4_7 low4_7_far 0 segment_500um
Xlow4_8 low4_7_far 0 vpwr low4_8 bsrep_4
Xlow4_8_wells 0 xlow4_8.va xlow4_8.vbp bsrep_4_wells
Xlow4_8_wire low4_8 low4_8_far 0 segment_500um
Xlow4_9 low4_8_far 0 vpwr low4_9 bsrep_4
Xlow4_9_wells 0 xlow4_9.va xlow4_9.vbp bsrep_4_wells
Xlow4_9_wire low4_9 low4_9_far 0 segment_500um
Xlow4_10 low4_9_far 0 vpwr low4_10 bsrep_4
Xlow4_10_wells 0 xlow4_10.va xlow4_10.vbp bsrep_4_wells
Xlow4_10_wire low4_10 low4_10_far 0 segment_500um

.control
set num_threads=1
op
let supply = v(vpwr)

* WORST STAGE OF EACH CELL
* X is read at the output pin of every stage. The levels are taken outside the if, where a
* missing node is an error and not a false condition.
let worst = 0
foreach stage 1 2 3 4 5 6 7 8 9 10
  let sag = supply - v(high1_$stage)
  let rise = v(low1_$stage)
  if sag > worst
    let worst = sag
  end
  if rise > worst
    let worst = rise
  end
end
let bsrep1_held_x_error_pct = 100 * worst / supply
print bsrep1_held_x_error_pct
let worst = 0
foreach stage 1 2 3 4 5 6 7 8 9 10
  let sag = supply - v(high4_$stage)
  let rise = v(low4_$stage)
  if sag > worst
    let worst = sag
  end
  if rise > worst
    let worst = rise
  end
end
let bsrep4_held_x_error_pct = 100 * worst / supply
print bsrep4_held_x_error_pct
.endc
.end
