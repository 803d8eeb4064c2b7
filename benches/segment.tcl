# Run through layout/run.tcl from the repository root. Lengths are in um.

# KIT RULES
# met3.1 minimum width and met3.2 minimum spacing of the kit's DRC deck
set width 0.30
set space 0.30

set lengths {500 1000}
set label_length 0.10

if {[info exists env(SEGMENT_DIR)]} {
    set directory $env(SEGMENT_DIR)
} else {
    set directory build/segment
}
file mkdir $directory
cd $directory

magic::snap internal
drc off

proc rect {x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint m3
}

proc pin {name x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c m3
}

# The signal runs from A (x = 0) to B (x = length). The shields SS and SN are drawn as
# separate nets, so the extraction keeps the coupling to each shield apart from the
# capacitance to substrate.
proc segment {length} {
    global width space label_length
    set name segment_${length}um
    load $name -silent
    set south [expr {-$space - $width}]
    set north [expr {$width + $space}]

    # DRAWING
    rect 0 0 $length $width
    rect 0 $south $length [expr {-$space}]
    rect 0 $north $length [expr {$north + $width}]
    pin A 0 0 $label_length $width
    pin B [expr {$length - $label_length}] 0 $length $width
    pin SS 0 $south $label_length [expr {-$space}]
    pin SN 0 $north $label_length [expr {$north + $width}]

    # DRC
    select top cell
    drc style drc(full)
    drc on
    drc check
    drc catchup
    set errors [drc listall why]
    drc off
    if {[llength $errors] > 0} {
        error "$name breaks the kit's DRC rules: $errors"
    }

    # EXTRACTION
    save $name
    extract style ngspice()
    extract do resistance
    extract all
    if {![file exists $name.ext]} {
        error "Magic wrote no $name.ext"
    }
}

foreach length $lengths {
    segment $length
}
