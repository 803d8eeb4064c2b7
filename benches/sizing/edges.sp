* bsrep_1 edge delays and boost levels under alternating data
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $process
.include ../../../cells/bsrep_1/bsrep_1.spice
.option gmin=1e-15 abstol=1e-15 reltol=1e-4
.temp $temp

* SUPPLY AND STIMULUS
Vpwr vpwr 0 $vdd
Vin a0 0 pulse(0 $vdd $tbit $ramp $ramp $width $period)

* CHAIN
Xdrive a0 0 vpwr a bsrep_1
Cdrive a 0 30f
Xdut a 0 vpwr x bsrep_1
Cload x 0 30f

.control
set num_threads=1
tran $step $stop 0 $step
let half = $vdd/2

* DELAYS
meas tran a_rise when v(a)=half rise=1 from=$t_rise
meas tran x_rise when v(x)=half rise=1 from=$t_rise
meas tran a_fall when v(a)=half fall=1 from=$t_fall
meas tran x_fall when v(x)=half fall=1 from=$t_fall
meas tran a_slew_start when v(a)=$v10 rise=1 from=$t_rise
meas tran a_slew_end when v(a)=$v90 rise=1 from=$t_rise
let delay_rise = x_rise - a_rise
let delay_fall = x_fall - a_fall
let delay_mean = (delay_rise + delay_fall) / 2
let input_slew = a_slew_end - a_slew_start

* G TEN CELL DELAYS AFTER EACH EDGE
let probe_low = a_rise + 10 * delay_mean
let probe_high = a_fall + 10 * delay_mean
meas tran g_low find v(xdut.g) at=$$&probe_low
meas tran g_high find v(xdut.g) at=$$&probe_high
meas tran g_min min v(xdut.g) from=$t_rise to=$t_fall
meas tran g_max max v(xdut.g) from=$t_fall to=$stop
print delay_rise delay_fall input_slew probe_low probe_high
.endc
.end
