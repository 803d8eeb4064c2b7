* three bsrep_1 in a chain with the input held
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $process
.include ../../../cells/bsrep_1/bsrep_1.spice
.option gmin=1e-15 abstol=1e-15 reltol=1e-4
.temp $temp

* SUPPLY AND INPUT
Vpwr vpwr 0 $vdd
Vin a 0 $source

* CHAIN
X1 a 0 vpwr x1 bsrep_1
C1 x1 0 30f
X2 x1 0 vpwr x2 bsrep_1
C2 x2 0 30f
X3 x2 0 vpwr x3 bsrep_1
C3 x3 0 30f

.control
set num_threads=1
$analysis
.endc
.end
