* charge balance of the bootstrap with ideal capacitors and switches
.option gmin=1e-15 abstol=1e-15 reltol=1e-5

* SUPPLY AND PHASES
Vpwr vpwr 0 $vdd
Va a 0 pulse(0 $vdd 1u 1n 1n 9u 20u)
Vna na 0 pulse($vdd 0 1u 1n 1n 9u 20u)
Vva va 0 pulse($vdd 0 2u 100n 100n 9u 20u)

* CAPACITORS
CB1 vbp va $cb1
CB2 va vbn $cb2
Cg g 0 $c_g
Cbp vbp 0 $c_bp
Cbn vbn 0 $c_bn

* SWITCHES IN PLACE OF MPC MPD MND MNC
.model closed_high sw vt=$vth vh=0 ron=1k roff=1e15
Spc vbp vpwr a 0 closed_high
Spd g vbp na 0 closed_high
Snd g vbn a 0 closed_high
Snc vbn 0 na 0 closed_high

.control
set num_threads=1
tran 10n 200u 0 10n
meas tran g_low find v(g) at=189u
meas tran g_high find v(g) at=199u
.endc
.end
