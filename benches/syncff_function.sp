syncff_1 and sync2_1 function, a bit pattern through each flop after extraction
* Both flops share CLK and D, and each Q drives 5 fF. D changes at every falling CLK edge, half a
* clock period before the rising edge that samples it.

* The half period is ten times the longest clock-to-Q, 100 us at ss, -40 C, 0.35 V. One period
* serves both supplies: the step follows it, so a run takes as many steps at any period.
.param half=1m edge=1n
.param period={2*half}

Vpwr vpwr 0 {vdd}

* CLK is a repeated PWL, so that every corner of every edge is a breakpoint. The repeat spans the
* whole list, so CLK ends its fall at one period, where D starts to move.
Vclk clk 0 pwl(0 0 {half} 0 {half+edge} {vdd} {period-edge} {vdd} {period} 0 r=0)

* FLOPS
Xff clk d 0 vpwr q1 syncff_1
Cq1 q1 0 5f
Xsync clk d 0 vpwr q2 sync2_1
Cq2 q2 0 5f

* PATTERN
* Bit k is set at k periods and sampled by the rising edge half a period later. The last bit is
* held over two more rising edges, so that sync2_1 shows it too.
Vd d 0 pwl(0 0
* single high bit, four low bits
+ {1*period} 0 {1*period+edge} {vdd} {2*period} {vdd} {2*period+edge} 0
* four high bits, single low bit
+ {6*period} 0 {6*period+edge} {vdd} {10*period} {vdd} {10*period+edge} 0
* single high bit, single low bit
+ {11*period} 0 {11*period+edge} {vdd} {12*period} {vdd} {12*period+edge} 0
* two high bits, two low bits
+ {13*period} 0 {13*period+edge} {vdd} {15*period} {vdd} {15*period+edge} 0
* five high bits, five low bits
+ {17*period} 0 {17*period+edge} {vdd} {22*period} {vdd} {22*period+edge} 0
* last high bit, held
+ {27*period} 0 {27*period+edge} {vdd})

* The default charge tolerance of 1e-14 C is above every node's charge here, which leaves the step
* to the limit alone; steps of 1 us across a switching slave at ss, -40 C then gave wrong samples.
.option chgtol=1e-18
.tran {half/200} {30*period} 0 {half/200}

.control
set num_threads=1
run
wrdata syncff_function.txt v(vpwr) v(clk) v(d) v(q1) v(q2)
.endc
.end
