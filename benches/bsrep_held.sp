bsrep_1 held levels of a three-stage chain, input held high and low
* Leakage of MPD into G must not lift G far enough to pull X off its rail, stage after stage.

Vpwr vpwr 0 {vdd}
Vhigh high 0 {vdd}
Vlow low 0 0

* CHAIN WITH THE INPUT HELD HIGH
Xh1 high 0 vpwr h1 bsrep_1
Ch1 h1 0 30f
Xh2 h1 0 vpwr h2 bsrep_1
Ch2 h2 0 30f
Xh3 h2 0 vpwr h3 bsrep_1
Ch3 h3 0 30f

* CHAIN WITH THE INPUT HELD LOW
Xl1 low 0 vpwr l1 bsrep_1
Cl1 l1 0 30f
Xl2 l1 0 vpwr l2 bsrep_1
Cl2 l2 0 30f
Xl3 l2 0 vpwr l3 bsrep_1
Cl3 l3 0 30f

.control
set num_threads=1
op
let supply = v(vpwr)
let worst = supply - v(h1)
if supply - v(h2) > worst
  let worst = supply - v(h2)
end
if supply - v(h3) > worst
  let worst = supply - v(h3)
end
if v(l1) > worst
  let worst = v(l1)
end
if v(l2) > worst
  let worst = v(l2)
end
if v(l3) > worst
  let worst = v(l3)
end
let held_x_error_pct = 100 * worst / supply
print held_x_error_pct
.endc
.end
