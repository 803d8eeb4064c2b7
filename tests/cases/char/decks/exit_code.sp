* run that quits with a code of its own
vsupply in 0 0.5
rload in out 1k
cload out 0 1p
.control
tran 1n 10n
quit 3
.endc
.end
