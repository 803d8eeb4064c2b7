* element with a model that no card defines
vsupply in 0 0.5
rload in out wide
cload out 0 1p
.control
tran 1n 10n
quit
.endc
.end
