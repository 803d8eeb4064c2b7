# Interdigitated finger capacitors for the capacitor study, drawn and extracted in batch Magic.
# The caller sets structures, a list of {name layers width space pairs length plate}, and runs
# this file in an empty folder. Every structure becomes its own cell and NAME.spice.
# Net A takes the even fingers of the first layer and B the odd ones. A second layer has the
# same fingers with the nets swapped, so each of its fingers lies over one of the other net.

proc um {value} {
    return [format %.3fum $value]
}

proc rectangle {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc comb {layer shift width space pairs length} {
    set even [expr {$shift % 2 == 0 ? "A" : "B"}]
    set odd [expr {$shift % 2 == 0 ? "B" : "A"}]
    set pitch [expr {$width + $space}]
    set right [expr {(2 * $pairs - 1) * $pitch + $width}]
    set top [expr {$length + $width + $space}]

    # spines, A below and B above
    rectangle $layer 0 0 $right $width
    rectangle $layer 0 $top $right [expr {$top + $width}]

    # even fingers up from the lower spine, odd ones down from the upper
    for {set finger 0} {$finger < 2 * $pairs} {incr finger} {
        set x [expr {$finger * $pitch}]
        if {$finger % 2 == 0} {
            rectangle $layer $x 0 [expr {$x + $width}] $length
        } else {
            rectangle $layer $x [expr {$width + $space}] [expr {$x + $width}] [expr {$top + $width}]
        }
    }

    # net labels on the spines, numbered by layer and swapped on every second layer
    box [um 0] [um 0] [um $width] [um $width]
    label $even$shift c $layer
    box [um 0] [um $top] [um $width] [um [expr {$top + $width}]]
    label $odd$shift c $layer
    return [list $right [expr {$top + $width}]]
}

# STRUCTURE
# The layers of a stack are not joined by vias. Their nets carry the layer number in the label
# (A0, A1) and the reader joins them.
proc structure {name layers width space pairs length plate} {
    load $name
    select top cell
    box [um -10] [um -10] [um 200] [um 200]
    erase *
    set shift 0
    set extent {}
    foreach layer $layers {
        set extent [comb $layer $shift $width $space $pairs $length]
        incr shift
    }
    if {$plate ne ""} {
        lassign $extent right top
        rectangle $plate -1 -1 [expr {$right + 1}] [expr {$top + 1}]
        box [um -1] [um -1] [um -0.5] [um -0.5]
        label P c $plate
    }
    save $name
    extract do capacitance
    extract do coupling
    extract no resistance
    extract all
    ext2spice cthresh 0
    ext2spice -o $name.spice
}

if {[catch {
    drc off
    foreach spec $structures {
        structure {*}$spec
    }
} message]} {
    puts stderr "cap_levers_fingers.tcl: $message"
    puts stderr $::errorInfo
    exit 1
}
exit 0
