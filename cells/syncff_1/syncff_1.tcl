source layout/ursa.tcl
source layout/syncff.tcl
ursa::init build/template/rules.tcl

# SIZES
# W per finger, L and fingers of each device; the fingers add up to the schematic's width. The
# plan in layout/syncff.tcl places exactly these fingers, and the n-only clock fingers (MNI2,
# MNM3, MNT, MNS3) take their gate contact under the diffusion, which allows about 1 um at most.
# sync2_1 reads its sizes from here.
set sizes [dict create \
    MNCN {1.0 0.55 1} MPCN {0.42 0.55 1} MNCP {1.0 0.55 1} MPCP {0.42 0.55 1} \
    MNI1 {1.0 0.55 1} MPI1 {0.42 0.55 1} MNI2 {1.0 0.55 1} MPI2 {0.42 0.55 1} \
    MNM1 {1.0 0.55 2} MPM1 {0.42 0.35 1} MNM2 {1.0 0.55 2} MPM2 {0.42 0.35 1} \
    MNM3 {1.0 0.55 2} MPM3 {0.42 0.35 1} \
    MNT {0.42 0.55 1} MPT {0.42 0.55 1} \
    MNS1 {1.0 0.55 2} MPS1 {0.42 0.35 1} MNS2 {1.0 0.55 2} MPS2 {0.42 0.35 1} \
    MNS3 {1.0 0.55 2} MPS3 {0.42 0.35 1} \
    MNQ {1.0 0.55 1} MPQ {0.42 0.55 1}]
if {[file normalize [info script]] eq [file normalize $env(GENERATOR)]} {
    puts "syncff_1 width [syncff::cell syncff_1 $sizes]"
}
