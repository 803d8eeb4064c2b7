# Runs one generator in batch Magic and exits non-zero when it fails, because Magic itself
# goes on to its prompt after a script error.
if {![info exists env(GENERATOR)]} {
    puts stderr "layout/run.tcl: GENERATOR is not set"
    exit 2
}
if {[catch {source $env(GENERATOR)} message]} {
    puts stderr "$env(GENERATOR): $message"
    puts stderr $::errorInfo
    exit 1
}
exit 0
