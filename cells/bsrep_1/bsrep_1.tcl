source layout/ursa.tcl
source layout/bsrep.tcl
ursa::init build/template/rules.tcl

# SIZES
# W, L and fingers of each device, as in the schematic; group is the most capacitor fingers
# between two island taps.
set sizes [dict create group 10 \
    MNI {1.3 0.35 30} MPI {0.42 0.35 1} \
    CB2 {0.64 2.0 27} CB1 {0.64 2.0 27} \
    MPC {0.5 0.5 2} MPD {0.5 0.5 1} \
    MND {1.3 0.5 6} MNC {1.3 0.5 1} \
    MNO {1.3 0.35 1} MPO {0.42 0.52 1}]
puts "bsrep_1 width [bsrep::draw bsrep_1 $sizes]"
