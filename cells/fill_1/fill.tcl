source layout/ursa.tcl
ursa::init build/template/rules.tcl

foreach sites {1 2} {
    ursa::begin fill_$sites $sites
    ursa::ports {{VGND ground bidirectional} {VNB ground bidirectional} {VPB power bidirectional} {VPWR power bidirectional}}
    ursa::rails
    ursa::nwell
    ursa::well_labels 0.19 0.19
    ursa::implants
    ursa::marker
    ursa::finish build/gds build/lef
}
