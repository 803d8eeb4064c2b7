bsrep_1 held levels of a ten-stage chain, input held high and low
* Leakage of MPD into G must not lift G far enough to pull X off its rail, stage after stage.
* A level that sags a few percent a stage can still flip a later stage, so the chain is as
* long as the paper's ten segments.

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
Xh4 h3 0 vpwr h4 bsrep_1
Ch4 h4 0 30f
Xh5 h4 0 vpwr h5 bsrep_1
Ch5 h5 0 30f
Xh6 h5 0 vpwr h6 bsrep_1
Ch6 h6 0 30f
Xh7 h6 0 vpwr h7 bsrep_1
Ch7 h7 0 30f
Xh8 h7 0 vpwr h8 bsrep_1
Ch8 h8 0 30f
Xh9 h8 0 vpwr h9 bsrep_1
Ch9 h9 0 30f
Xh10 h9 0 vpwr h10 bsrep_1
Ch10 h10 0 30f

* CHAIN WITH THE INPUT HELD LOW
Xl1 low 0 vpwr l1 bsrep_1
Cl1 l1 0 30f
Xl2 l1 0 vpwr l2 bsrep_1
Cl2 l2 0 30f
Xl3 l2 0 vpwr l3 bsrep_1
Cl3 l3 0 30f
Xl4 l3 0 vpwr l4 bsrep_1
Cl4 l4 0 30f
Xl5 l4 0 vpwr l5 bsrep_1
Cl5 l5 0 30f
Xl6 l5 0 vpwr l6 bsrep_1
Cl6 l6 0 30f
Xl7 l6 0 vpwr l7 bsrep_1
Cl7 l7 0 30f
Xl8 l7 0 vpwr l8 bsrep_1
Cl8 l8 0 30f
Xl9 l8 0 vpwr l9 bsrep_1
Cl9 l9 0 30f
Xl10 l9 0 vpwr l10 bsrep_1
Cl10 l10 0 30f

.control
set num_threads=1
op
let supply = v(vpwr)
let worst = 0
if supply - v(h1) > worst
  let worst = supply - v(h1)
end
if supply - v(h2) > worst
  let worst = supply - v(h2)
end
if supply - v(h3) > worst
  let worst = supply - v(h3)
end
if supply - v(h4) > worst
  let worst = supply - v(h4)
end
if supply - v(h5) > worst
  let worst = supply - v(h5)
end
if supply - v(h6) > worst
  let worst = supply - v(h6)
end
if supply - v(h7) > worst
  let worst = supply - v(h7)
end
if supply - v(h8) > worst
  let worst = supply - v(h8)
end
if supply - v(h9) > worst
  let worst = supply - v(h9)
end
if supply - v(h10) > worst
  let worst = supply - v(h10)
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
if v(l4) > worst
  let worst = v(l4)
end
if v(l5) > worst
  let worst = v(l5)
end
if v(l6) > worst
  let worst = v(l6)
end
if v(l7) > worst
  let worst = v(l7)
end
if v(l8) > worst
  let worst = v(l8)
end
if v(l9) > worst
  let worst = v(l9)
end
if v(l10) > worst
  let worst = v(l10)
end
let held_x_error_pct = 100 * worst / supply
print held_x_error_pct
.endc
.end
