* element line without its second node
vsupply in 0 0.5
rload in
rshunt in out 1k
cload out 0 1p
.control
tran 1n 10n
quit
.endc
.end
