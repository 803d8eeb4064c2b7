source cells/syncff_1/syncff_1.tcl
puts "sync2_1 width [syncff::cell sync2_1 $sizes]"
