source layout/ursa.tcl
source layout/bsrep.tcl
ursa::init build/template/rules.tcl

# SIZES
# W, L and fingers of each device, as in the schematic. group is the most capacitor fingers
# between two island taps and input_group the most MNI fingers between two well taps. comb and
# comb_cb1 give the heights spanned by the met2 finger capacitors over the CB2 and CB1 islands.
# The CB2 fingers stop below the A wire on met1 track 6, where a VBN finger would couple to A.
set sizes [dict create group 10 input_group 40 substrate_tap 1 comb {0.35 2.5} comb_cb1 {0.35 3.05} \
    MNI {1.3 0.35 130} MPI {0.47 0.35 5} \
    CB2 {0.64 2.0 108} CB1 {0.64 2.0 57} \
    MPC {0.5 0.5 2} MPD {0.5 0.5 10} \
    MND {1.3 0.5 10} MNC {1.3 0.5 3} \
    MNO {1.3 0.35 4} MPO {0.42 0.52 4}]
puts "bsrep_4 width [bsrep::draw bsrep_4 $sizes]"
