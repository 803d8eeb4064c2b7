source layout/ursa.tcl
ursa::init build/template/rules.tcl

set width [ursa::begin tap_1 [ursa::get tap.sites]]
ursa::ports {{VGND ground bidirectional} {VPWR power bidirectional}}
ursa::rails
ursa::nwell
ursa::implants [ursa::well_taps [expr {$width / 2.0}]]
ursa::marker
ursa::finish build/gds build/lef
