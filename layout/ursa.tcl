# Lengths are in um from the cell's lower left corner
namespace eval ursa {
    variable rules
    variable width 0
    variable name ""
    variable scale 200

    # DEVICE RULES OF THE KIT
    variable contact 0.17
    variable contact_space 0.17
    variable contact_diff 0.06
    variable contact_diff_end 0.06
    variable contact_gate 0.055
    variable diff_past_gate 0.25
    variable tap_contact_end 0.12
    variable li_end 0.08
    variable poly_endcap 0.13
    variable poly_contact 0.05
    variable poly_contact_end 0.08
    variable poly_contact_diff 0.19
    variable poly_contact_pdiff 0.235
    variable mcon 0.17
    variable mcon_end 0.06
    variable mcon_side 0.03
    variable ports {}
    variable hints
}

proc ursa::init {rules_tcl} {
    variable rules
    source $rules_tcl
    array set rules [array get ::rules]
    magic::snap internal
    magic::drc off
}

proc ursa::get {key} {
    variable rules
    if {![info exists rules($key)]} {
        error "ursa: rule $key is missing from the rule table"
    }
    return $rules($key)
}

proc ursa::ongrid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

# BASIC SHAPES
proc ursa::box_um {x0 y0 x1 y1} {
    box [ursa::ongrid $x0]um [ursa::ongrid $y0]um [ursa::ongrid $x1]um [ursa::ongrid $y1]um
}

proc ursa::rect {layer x0 y0 x1 y1} {
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "ursa: empty $layer rectangle $x0 $y0 $x1 $y1 in [ursa::cellname]"
    }
    ursa::box_um $x0 $y0 $x1 $y1
    paint $layer
}

proc ursa::clear {layer x0 y0 x1 y1} {
    ursa::box_um $x0 $y0 $x1 $y1
    erase $layer
}

proc ursa::hint {type x0 y0 x1 y1} {
    variable scale
    variable hints
    lappend hints($type) [expr {round($x0 * $scale)}] [expr {round($y0 * $scale)}] \
        [expr {round($x1 * $scale)}] [expr {round($y1 * $scale)}]
}

proc ursa::cellname {} {
    variable name
    return $name
}

# CELL FRAME
proc ursa::begin {cell {sites 0}} {
    variable width
    variable name
    variable hints
    variable runs
    set name $cell
    load $cell -force
    select top cell
    ursa::box_um -5 -5 200 10
    erase *
    array unset hints
    array unset runs
    set width 0
    if {$sites > 0} {
        ursa::frame $sites
    }
    return $width
}

# Sets the cell's width, once its devices are placed
proc ursa::frame {sites} {
    variable width
    set width [ursa::ongrid [expr {$sites * [ursa::get site.width]}]]
    return $width
}

proc ursa::width {} {
    variable width
    return $width
}

proc ursa::height {} {
    return [ursa::get site.height]
}

# met2 track centres inside the cell
proc ursa::columns {} {
    variable width
    set pitch [ursa::get met2.pitch]
    set x [ursa::get met2.offset]
    set result {}
    while {$x < $width} {
        lappend result [ursa::ongrid $x]
        set x [expr {$x + $pitch}]
    }
    return $result
}

# met1 signal track centres, lowest first
proc ursa::tracks {} {
    set pitch [ursa::get met1.pitch]
    set y [ursa::get met1.offset]
    set height [ursa::height]
    set half [expr {[ursa::get rails.width] / 2.0}]
    set result {}
    while {$y < $height} {
        if {$y > $half && $y < $height - $half} {
            lappend result [ursa::ongrid $y]
        }
        set y [expr {$y + $pitch}]
    }
    return $result
}

proc ursa::track {index} {
    set all [ursa::tracks]
    if {$index eq "end"} {
        set index [expr {[llength $all] - 1}]
    }
    if {$index < 0 || $index >= [llength $all]} {
        error "ursa: no met1 signal track $index in [ursa::cellname]"
    }
    return [lindex $all $index]
}

# RAILS
# Rail contacts sit on every met2 track, so that cells sharing a rail put them in the same places.
proc ursa::rails {} {
    variable mcon
    set width [ursa::width]
    set height [ursa::height]
    set half [expr {[ursa::get rails.width] / 2.0}]
    foreach y [list 0 $height] net [list [ursa::get rails.ground] [ursa::get rails.power]] {
        ursa::rect li 0 [expr {$y - $half}] $width [expr {$y + $half}]
        ursa::rect metal1 0 [expr {$y - $half}] $width [expr {$y + $half}]
        foreach x [ursa::columns] {
            ursa::rect mcon [expr {$x - $mcon / 2}] [expr {$y - $mcon / 2}] \
                [expr {$x + $mcon / 2}] [expr {$y + $mcon / 2}]
        }
        ursa::label_port $net metal1 0 [expr {$y - $half}] $width [expr {$y + $half}]
    }
}

# WELLS, IMPLANTS, MARKERS
# cuts is a list of {x0 x1} spans where the VPWR well is left out.
proc ursa::nwell {{cuts {}}} {
    set width [ursa::width]
    set bottom [ursa::get nwell.bottom]
    set top [expr {[ursa::height] + [ursa::get nwell.overhang]}]
    ursa::rect nwell 0 $bottom $width $top
    set band [expr {[ursa::height] - [ursa::get nwell.overhang]}]
    foreach cut $cuts {
        ursa::clear nwell [lindex $cut 0] $bottom [lindex $cut 1] $band
    }
    ursa::rect pwell 0 0 $width $bottom
}

proc ursa::well_labels {nwell_x pwell_x} {
    set bottom [ursa::get nwell.bottom]
    set height [ursa::height]
    ursa::label_port [ursa::get nwell.well_power] nwell $nwell_x [expr {$bottom + 0.2}] \
        [expr {$nwell_x + 0.1}] [expr {$bottom + 0.3}]
    ursa::label_port [ursa::get nwell.well_ground] pwell $pwell_x 0.3 [expr {$pwell_x + 0.1}] 0.4
}

# Full-width implant bands of a logic cell. Each hole is {x0 y0 x1 y1 type}: the band of
# the other type is left out there and the given type is hinted instead.
proc ursa::implants {{holes {}}} {
    set width [ursa::width]
    set gap [ursa::get implant.rail_gap]
    set boundary [ursa::get implant.boundary]
    set top [expr {[ursa::height] - $gap}]
    set spans [list [list NSDM $gap $boundary] [list PSDM $boundary $top]]
    foreach span $spans {
        lassign $span type y0 y1
        set pieces [list [list 0 $y0 $width $y1]]
        foreach hole $holes {
            lassign $hole hx0 hy0 hx1 hy1 htype
            if {$htype eq $type} continue
            set next {}
            foreach piece $pieces {
                set next [concat $next [ursa::subtract $piece [list $hx0 $hy0 $hx1 $hy1]]]
            }
            set pieces $next
        }
        foreach piece $pieces {
            ursa::hint $type {*}$piece
        }
    }
    foreach hole $holes {
        lassign $hole hx0 hy0 hx1 hy1 htype
        ursa::hint $htype $hx0 $hy0 $hx1 $hy1
    }
}

# Rectangle a minus rectangle b, as up to four rectangles
proc ursa::subtract {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    if {$bx1 <= $ax0 || $bx0 >= $ax1 || $by1 <= $ay0 || $by0 >= $ay1} {
        return [list $a]
    }
    set result {}
    if {$by0 > $ay0} { lappend result [list $ax0 $ay0 $ax1 $by0] }
    if {$by1 < $ay1} { lappend result [list $ax0 $by1 $ax1 $ay1] }
    set y0 [expr {max($ay0, $by0)}]
    set y1 [expr {min($ay1, $by1)}]
    if {$bx0 > $ax0} { lappend result [list $ax0 $y0 $bx0 $y1] }
    if {$bx1 < $ax1} { lappend result [list $bx1 $y0 $ax1 $y1] }
    return $result
}

proc ursa::lvtn {} {
    ursa::hint LVTN 0 [ursa::get lvtn.bottom] [ursa::width] [ursa::get lvtn.top]
}

proc ursa::marker {} {
    ursa::hint STDCELL 0 0 [ursa::width] [ursa::height]
}

# CONTACTS
# A column of diffusion contacts centred on x between y0 and y1, with li over it
proc ursa::contact_column {ctype x y0 y1} {
    variable contact
    variable contact_space
    variable li_end
    set pitch [expr {$contact + $contact_space}]
    set count [expr {int(floor(($y1 - $y0 - $contact) / $pitch)) + 1}]
    if {$count < 1} {
        error "ursa: no room for a $ctype contact between $y0 and $y1 in [ursa::cellname]"
    }
    set span [expr {($count - 1) * $pitch + $contact}]
    set start [ursa::ongrid [expr {($y0 + $y1 - $span) / 2.0}]]
    set half [expr {$contact / 2.0}]
    ursa::rect li [expr {$x - $half}] [expr {$start - $li_end}] [expr {$x + $half}] \
        [expr {$start + $span + $li_end}]
    for {set i 0} {$i < $count} {incr i} {
        set y [expr {$start + $i * $pitch}]
        ursa::rect $ctype [expr {$x - $half}] $y [expr {$x + $half}] [expr {$y + $contact}]
    }
    return [list [expr {$start - $li_end}] [expr {$start + $span + $li_end}]]
}

# Poly contact centred at x y. The poly pad takes its long enclosure along x. The li pad
# takes its long enclosure along x or y, whichever keeps it clear of the li beside it.
proc ursa::poly_contact {x y {li_along x}} {
    variable contact
    variable poly_contact
    variable poly_contact_end
    variable li_end
    set half [expr {$contact / 2.0}]
    ursa::rect poly [expr {$x - $half - $poly_contact_end}] [expr {$y - $half - $poly_contact}] \
        [expr {$x + $half + $poly_contact_end}] [expr {$y + $half + $poly_contact}]
    if {$li_along eq "x"} {
        ursa::rect li [expr {$x - $half - $li_end}] [expr {$y - $half}] [expr {$x + $half + $li_end}] \
            [expr {$y + $half}]
    } else {
        ursa::rect li [expr {$x - $half}] [expr {$y - $half - $li_end}] [expr {$x + $half}] \
            [expr {$y + $half + $li_end}]
    }
    ursa::rect pc [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# mcon with its met1 pad, long enclosure along x
proc ursa::mcon_pad {x y} {
    variable mcon
    variable mcon_end
    variable mcon_side
    set half [expr {$mcon / 2.0}]
    ursa::rect metal1 [expr {$x - $half - $mcon_end}] [expr {$y - $half - $mcon_side}] \
        [expr {$x + $half + $mcon_end}] [expr {$y + $half + $mcon_side}]
    ursa::rect mcon [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# TRANSISTOR ROWS
# A diffusion strip from x0 with fingers of one width and length. y0 is the bottom of the
# diffusion. Returns a dict with the S/D centres (sd), the gate centres (gate), the strip's
# right end (x1) and the li extent of the contact columns (li).
proc ursa::fingers {type x0 y0 w l count} {
    variable contact
    variable contact_diff
    variable contact_diff_end
    variable contact_gate
    switch $type {
        nfetlvt { set diff ndiff; set ctype ndc }
        pfetlvt { set diff pdiff; set ctype pdc }
        default { error "ursa: unknown device type $type" }
    }
    set end [expr {$contact_diff_end + $contact + $contact_gate}]
    set inner [expr {$contact + 2 * $contact_gate}]
    set y1 [expr {$y0 + $w}]
    set sd {}
    set gates {}
    set x $x0
    ursa::rect $diff $x $y0 [expr {$x + $end}] $y1
    lappend sd [expr {$x + $contact_diff_end + $contact / 2.0}]
    set x [expr {$x + $end}]
    for {set i 0} {$i < $count} {incr i} {
        ursa::rect $type $x $y0 [expr {$x + $l}] $y1
        lappend gates [expr {$x + $l / 2.0}]
        set x [expr {$x + $l}]
        if {$i == $count - 1} {
            ursa::rect $diff $x $y0 [expr {$x + $end}] $y1
            lappend sd [expr {$x + $contact_gate + $contact / 2.0}]
            set x [expr {$x + $end}]
        } else {
            ursa::rect $diff $x $y0 [expr {$x + $inner}] $y1
            lappend sd [expr {$x + $inner / 2.0}]
            set x [expr {$x + $inner}]
        }
    }
    set li {}
    foreach c $sd {
        set li [ursa::contact_column $ctype $c [expr {$y0 + $contact_diff}] [expr {$y1 - $contact_diff}]]
    }
    return [dict create sd $sd gate $gates x1 $x li $li y0 $y0 y1 $y1 l $l]
}

# MET1 RUNS
# Every connection of a net to a met1 track is recorded, and route draws one wire per net and
# track from its leftmost to its rightmost point. Two nets on one track must not overlap.
proc ursa::connect {net index x} {
    variable runs
    set y [ursa::track $index]
    ursa::mcon_pad $x $y
    lappend runs($net,$index) $x
}

proc ursa::touch {net index x} {
    variable runs
    lappend runs($net,$index) $x
}

proc ursa::route {} {
    variable runs
    variable mcon
    variable mcon_end
    set spans {}
    set margin [expr {$mcon / 2.0 + $mcon_end}]
    foreach key [lsort [array names runs]] {
        lassign [split $key ,] net index
        set xs [lsort -real $runs($key)]
        set x0 [expr {[lindex $xs 0] - $margin}]
        set x1 [expr {[lindex $xs end] + $margin}]
        foreach other $spans {
            lassign $other onet oindex ox0 ox1
            if {$oindex == $index && $x0 < $ox1 + [ursa::get kit.met1_space] && $ox0 < $x1 + [ursa::get kit.met1_space]} {
                error "ursa: $net and $onet overlap on met1 track $index in [ursa::cellname]"
            }
        }
        lappend spans [list $net $index $x0 $x1]
        set y [ursa::track $index]
        set half [expr {[ursa::get met1.wire_width] / 2.0}]
        ursa::rect metal1 $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
    }
}

# TAPS
# A tap is a little wider than its contact, to reach the minimum tap area, with the contact's
# long enclosure along y. Each sits in an opposite-implant zone at its rail, joined to the
# rail in li.
proc ursa::tap_column {type ctype x ylo yhi} {
    variable contact
    set half [expr {$contact / 2.0}]
    set wide [expr {$half + 0.005}]
    ursa::rect $type [expr {$x - $wide}] $ylo [expr {$x + $wide}] $yhi
    set cy [ursa::ongrid [expr {($ylo + $yhi) / 2.0}]]
    ursa::rect $ctype [expr {$x - $half}] [expr {$cy - $half}] [expr {$x + $half}] [expr {$cy + $half}]
    return $cy
}

# Both well taps centred on x. Returns the implant holes for ursa::implants.
proc ursa::well_taps {x} {
    variable contact
    variable li_end
    set height [ursa::height]
    set gap [ursa::get implant.rail_gap]
    set zone [ursa::get implant.tap_zone]
    set enclose [ursa::get kit.implant_enclose_diff]
    set half [expr {$contact / 2.0}]
    set rail [expr {[ursa::get rails.width] / 2.0}]
    set site [ursa::get site.width]
    set sites [ursa::get tap.sites]
    set x0 [expr {$x - $sites * $site / 2.0}]
    set x1 [expr {$x + $sites * $site / 2.0}]

    set cy [ursa::tap_column psd psc $x [expr {$gap + $enclose}] [expr {$zone - $enclose}]]
    ursa::rect li [expr {$x - $half}] $rail [expr {$x + $half}] [expr {$cy + $half + $li_end}]
    set cy [ursa::tap_column nsd nsc $x [expr {$height - $zone + $enclose}] [expr {$height - $gap - $enclose}]]
    ursa::rect li [expr {$x - $half}] [expr {$cy - $half - $li_end}] [expr {$x + $half}] [expr {$height - $rail}]
    return [list [list $x0 $gap $x1 $zone PSDM] [list $x0 [expr {$height - $zone}] $x1 [expr {$height - $gap}] NSDM]]
}

# PINS
# A met1 pin on signal track index, centred on the met2 track nearest x
proc ursa::pin {net index x direction} {
    set column [lindex [ursa::columns] 0]
    foreach c [ursa::columns] {
        if {abs($c - $x) < abs($column - $x)} { set column $c }
    }
    set y [ursa::track $index]
    set half_w [expr {[ursa::get pins.width] / 2.0}]
    set half_h [expr {[ursa::get pins.height] / 2.0}]
    ursa::rect metal1 [expr {$column - $half_w}] [expr {$y - $half_h}] \
        [expr {$column + $half_w}] [expr {$y + $half_h}]
    ursa::label_port $net metal1 [expr {$column - $half_w}] [expr {$y - $half_h}] \
        [expr {$column + $half_w}] [expr {$y + $half_h}]
    return [list $column $y]
}

# PORTS
# ports is a list of {net use direction}, in the order of the schematic's subcircuit line
proc ursa::ports {list} {
    variable ports
    set ports $list
}

proc ursa::label_port {net layer x0 y0 x1 y1} {
    variable ports
    set index 0
    foreach port $ports {
        incr index
        lassign $port name use direction
        if {$name eq $net} {
            ursa::box_um $x0 $y0 $x1 $y1
            label $net FreeSans 0.1 0 0 0 c $layer
            select area label
            port make $index
            port use $use
            port class $direction
            select clear
            return
        }
    }
    error "ursa: $net is not a port of [ursa::cellname]"
}

# FINISH
proc ursa::finish {gds_dir lef_dir} {
    variable scale
    variable hints
    set width [ursa::width]
    set height [ursa::height]
    foreach type [array names hints] {
        property MASKHINTS_$type $hints($type)
    }
    property FIXED_BBOX "0 0 [expr {round($width * $scale)}] [expr {round($height * $scale)}]"
    property LEFsite [ursa::get site.name]
    property LEFclass "CORE"
    property LEFsymmetry [ursa::get site.cell_symmetry]
    gds write $gds_dir/[ursa::cellname].gds
    set lef $lef_dir/[ursa::cellname].lef
    lef write $lef
    ursa::stamp $lef "#"
}

# Marks a written view as generated, naming its generator
proc ursa::stamp {path comment} {
    global env
    set generator [expr {[info exists env(GENERATOR)] ? $env(GENERATOR) : "layout/ursa.tcl"}]
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set handle [open $path w]
    puts $handle "$comment Generated by $generator with Magic's lef write. Do not edit."
    puts -nonewline $handle $text
    close $handle
}
