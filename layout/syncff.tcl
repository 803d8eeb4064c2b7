namespace eval syncff {
    variable origin 0.0
    variable sizes
    variable items {}
    variable index
    variable nets
    variable poly_diff 0.075
    variable poly_width 0.15
}

# ROW GEOMETRY
# n fingers hang from one top edge and p fingers stand on one bottom edge, with a row of gate
# contacts between them (row A, reached from met1 track 4). A second row of gate contacts sits
# under n fingers of at most about 1 um (row B, on track 0). Gates of one net in neighbouring
# columns share a poly bridge in the gap, under any li that crosses there.
proc syncff::bands {} {
    variable poly_diff
    variable poly_width
    set half [expr {$::ursa::contact / 2.0}]
    set rail [expr {[ursa::get rails.width] / 2.0}]
    set pbottom [expr {max([ursa::get nwell.bottom] + [ursa::get kit.nwell_enclose_pdiff], \
        [ursa::get implant.boundary] + [ursa::get kit.implant_enclose_diff])}]
    set row_a [expr {$pbottom - $::ursa::poly_contact_pdiff - $half}]
    set ntop [expr {$row_a - $half - $::ursa::poly_contact_diff}]
    set row_b [expr {$rail + [ursa::get kit.li1_space] + $half}]
    set low [expr {$ntop + $poly_diff}]
    return [dict create ntop [ursa::ongrid $ntop] pbottom [ursa::ongrid $pbottom] \
        row_a [ursa::ongrid $row_a] row_b [ursa::ongrid $row_b] \
        low [list [ursa::ongrid $low] [ursa::ongrid [expr {$low + $poly_width}]]] \
        row_b_bottom [ursa::ongrid [expr {$row_b + $half + $::ursa::poly_contact_diff}]]]
}

# Widest n finger that a row B contact fits under
proc syncff::row_b_limit {} {
    set b [syncff::bands]
    return [expr {[dict get $b ntop] - [dict get $b row_b_bottom]}]
}

# SHAPES
# Every shape of a flop is placed from the flop's own left edge, at origin in the cell.
proc syncff::rect {layer x0 y0 x1 y1} {
    variable origin
    ursa::rect $layer [expr {$origin + $x0}] $y0 [expr {$origin + $x1}] $y1
}

proc syncff::li {x0 y0 x1 y1} {
    syncff::rect li [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]
}

proc syncff::net {name} {
    variable nets
    if {[dict exists $nets $name]} {
        return [dict get $nets $name]
    }
    return [dict get $nets prefix]$name
}

# mcon and met1 pad on a track, recorded for the track's run of that net
proc syncff::connect {net track x} {
    variable origin
    ursa::connect [syncff::net $net] $track [expr {$origin + $x}]
}

proc syncff::touch {net track x} {
    variable origin
    ursa::touch [syncff::net $net] $track [expr {$origin + $x}]
}

# mcon and met1 pad on a track that no run of the track records
proc syncff::pad {track x} {
    variable origin
    ursa::mcon_pad [expr {$origin + $x}] [ursa::track $track]
}

# Vertical met1 from a pad on one track to the run of net on another
proc syncff::jog {net from to x} {
    set half [expr {[ursa::get met1.wire_width] / 2.0}]
    set y0 [ursa::track [expr {min($from, $to)}]]
    set y1 [ursa::track [expr {max($from, $to)}]]
    syncff::rect metal1 [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
    syncff::touch $net $to $x
}

# PLAN
# A flop is a row of items from left to right: slots, where the fingers' sources and drains
# lie, gates, and gaps between n strips. A slot names the net of its n and p diffusion, written
# ~NET where it takes no contact, or "" for none. A gate names the device of its n and p finger,
# "=" where that row's diffusion runs on under another row's gate, or "" for none. A gap may
# carry the p diffusion across.
proc syncff::plan_reset {} {
    variable items
    variable index
    set items {}
    array unset index
}

proc syncff::add {kind name n p} {
    variable items
    variable index
    if {[info exists index($name)]} {
        error "syncff: item $name is planned twice"
    }
    set index($name) [llength $items]
    lappend items [dict create kind $kind name $name n $n p $p]
}

proc syncff::slot {name n p} { syncff::add slot $name $n $p }
proc syncff::gate {name n p} { syncff::add gate $name $n $p }
proc syncff::gap {name {n ""} {p ""}} { syncff::add gap $name $n $p }

proc syncff::item {name} {
    variable items
    variable index
    if {![info exists index($name)]} {
        error "syncff: no item $name in the plan"
    }
    return [lindex $items $index($name)]
}

proc syncff::x {name} { return [dict get [syncff::item $name] x] }

proc syncff::device {name} {
    variable sizes
    if {![dict exists $sizes $name]} {
        error "syncff: device $name has no size"
    }
    return [dict get $sizes $name]
}

proc syncff::is_device {token} {
    return [expr {$token ne "" && $token ne "="}]
}

# Diffusion runs on at the item before or after i in row (a finger there, or "=")
proc syncff::runs_on {row i} {
    variable items
    if {$i < 0 || $i >= [llength $items]} {
        return 0
    }
    set item [lindex $items $i]
    return [expr {[dict get $item kind] ne "slot" && [dict get $item $row] ne ""}]
}

proc syncff::bare {token} {
    return [string trimleft $token ~]
}

# Places the items from left to right and returns the right edge of the last diffusion. A slot
# is as wide as its widest row needs: a contact between two fingers, a contact at the end of a
# strip with 0.06 of diffusion past it, or poly spacing where a row's diffusion is not
# contacted (a net written ~NET). Each row's contact stands at the strip's end or mid-slot. A
# slot or gap between fingers of two widths is also wide enough for the wider part to run 0.25
# past its gate (the kit's poly.7) and stop 0.075 short of the narrower finger's gate.
proc syncff::place {} {
    variable items
    variable poly_diff
    set step [expr {$::ursa::diff_past_gate + $poly_diff}]
    set half [expr {$::ursa::contact / 2.0}]
    set between [expr {$::ursa::contact + 2 * $::ursa::contact_gate}]
    set end [expr {$::ursa::contact_gate + $::ursa::contact + $::ursa::contact_diff_end}]
    set bare [ursa::get kit.poly_space]
    set x [expr {max([ursa::get keepout.diff_side], [ursa::get kit.nwell_enclose_pdiff])}]
    set count [llength $items]
    for {set i 0} {$i < $count} {incr i} {
        set item [lindex $items $i]
        switch [dict get $item kind] {
            slot {
                set width $bare
                foreach row {n p} {
                    set token [dict get $item $row]
                    if {$token eq ""} continue
                    set left [syncff::runs_on $row [expr {$i - 1}]]
                    set right [syncff::runs_on $row [expr {$i + 1}]]
                    if {!$left && !$right} {
                        error "syncff: the $row diffusion of slot [dict get $item name] stands alone"
                    }
                    if {[string match ~* $token]} {
                        if {!$left || !$right} {
                            error "syncff: the $row diffusion at the end of a strip, slot [dict get $item name], needs its contact"
                        }
                    } else {
                        set width [expr {max($width, $left && $right ? $between : $end)}]
                    }
                    dict set item side_$row [expr {$left && $right ? "mid" : ($left ? "end" : "start")}]
                    if {$left && $right && [syncff::steps $row $i]} {
                        set width [expr {max($width, $step)}]
                    }
                }
                # a contact mid-slot lines up with the other row's contact at a strip's end
                set mid [ursa::ongrid [expr {$x + $width / 2.0}]]
                foreach row {n p} {
                    if {![dict exists $item side_$row]} continue
                    switch [dict get $item side_$row] {
                        end { set mid [ursa::ongrid [expr {$x + $::ursa::contact_gate + $half}]] }
                        start { set mid [ursa::ongrid [expr {$x + $width - $::ursa::contact_gate - $half}]] }
                    }
                }
                dict set item x $mid
                foreach row {n p} {
                    if {![dict exists $item side_$row]} continue
                    switch [dict get $item side_$row] {
                        mid { dict set item x_$row $mid }
                        end { dict set item x_$row [ursa::ongrid [expr {$x + $::ursa::contact_gate + $half}]] }
                        start { dict set item x_$row [ursa::ongrid [expr {$x + $width - $::ursa::contact_gate - $half}]] }
                    }
                }
            }
            gate {
                # a column is as wide as its longer finger
                set l 0.0
                foreach row {n p} {
                    set token [dict get $item $row]
                    if {[syncff::is_device $token]} {
                        set l [expr {max($l, [lindex [syncff::device $token] 1])}]
                    }
                }
                if {$l == 0} {
                    error "syncff: gate [dict get $item name] has no device"
                }
                set width $l
                dict set item l $l
                dict set item x [ursa::ongrid [expr {$x + $l / 2.0}]]
            }
            gap {
                set width [ursa::get kit.diff_space]
                foreach row {n p} {
                    if {[dict get $item $row] ne "" && [syncff::steps $row $i]} {
                        set width [expr {max($width, $step)}]
                    }
                }
                dict set item x [ursa::ongrid [expr {$x + $width / 2.0}]]
            }
        }
        dict set item x0 [ursa::ongrid $x]
        set x [ursa::ongrid [expr {$x + $width}]]
        dict set item x1 $x
        lset items $i $item
    }

    # strips of one row that end and start across another row's finger keep the diffusion spacing
    set reach [expr {$half + $::ursa::contact_diff_end}]
    foreach row {n p} {
        set last ""
        foreach item $items {
            if {[dict get $item kind] ne "slot" || ![dict exists $item side_$row]} continue
            set side [dict get $item side_$row]
            if {$side eq "start" && $last ne ""} {
                set space [expr {[dict get $item x_$row] - $reach - $last}]
                if {$space < [ursa::get kit.diff_space] - 1e-6} {
                    error "syncff: $row strips before slot [dict get $item name] are only $space apart"
                }
            }
            if {$side eq "end"} {
                set last [expr {[dict get $item x_$row] + $reach}]
            }
        }
    }
    return [dict get [lindex $items end] x1]
}

# x of a slot's contact in row
proc syncff::cx {name row} {
    set item [syncff::item $name]
    if {[dict exists $item x_$row]} {
        return [dict get $item x_$row]
    }
    return [dict get $item x]
}

# FINGERS AND DIFFUSION
# Width of a row's finger at item i, or "" where there is none
proc syncff::finger_width {row i} {
    variable items
    set token [dict get [lindex $items $i] $row]
    if {[syncff::is_device $token]} {
        return [lindex [syncff::device $token] 0]
    }
    return ""
}

# Distance from each side of gate column i to a finger of row shorter than the column
proc syncff::inset {row i} {
    variable items
    set item [lindex $items $i]
    set length [lindex [syncff::device [dict get $item $row]] 1]
    return [ursa::ongrid [expr {([dict get $item l] - $length) / 2.0}]]
}

# Widths of the nearest fingers left and right of item i along its strip of row
proc syncff::neighbours {row i} {
    variable items
    set left ""
    for {set j [expr {$i - 1}]} {$j >= 0} {incr j -1} {
        set item [lindex $items $j]
        if {[dict get $item $row] eq ""} break
        if {[dict get $item kind] eq "gate" && [syncff::is_device [dict get $item $row]]} {
            set left [syncff::finger_width $row $j]
            break
        }
    }
    set right ""
    for {set j [expr {$i + 1}]} {$j < [llength $items]} {incr j} {
        set item [lindex $items $j]
        if {[dict get $item $row] eq ""} break
        if {[dict get $item kind] eq "gate" && [syncff::is_device [dict get $item $row]]} {
            set right [syncff::finger_width $row $j]
            break
        }
    }
    return [list $left $right]
}

# The fingers on either side of item i along its strip of row differ in width
proc syncff::steps {row i} {
    lassign [syncff::neighbours $row $i] left right
    return [expr {$left ne "" && $right ne "" && abs($left - $right) > 1e-6}]
}

# y extent of a row's diffusion of width w
proc syncff::span {row w} {
    set b [syncff::bands]
    if {$row eq "n"} {
        return [list [ursa::ongrid [expr {[dict get $b ntop] - $w}]] [dict get $b ntop]]
    }
    return [list [dict get $b pbottom] [ursa::ongrid [expr {[dict get $b pbottom] + $w}]]]
}

# y extent where a contact in slot name of row fits
proc syncff::contact_range {row name} {
    variable index
    lassign [syncff::neighbours $row $index($name)] left right
    set widths [lsearch -all -inline -not [list $left $right] ""]
    if {[llength $widths] == 0} {
        error "syncff: slot $name has no $row finger beside it"
    }
    lassign [syncff::span $row [tcl::mathfunc::min {*}$widths]] y0 y1
    return [list [expr {$y0 + $::ursa::contact_diff_end}] [expr {$y1 - $::ursa::contact_diff_end}]]
}

# Each finger and each stretch between fingers. A stretch between fingers of two widths is as
# tall as the narrower one, so that its contact is enclosed, and widens 0.075 past the narrower
# finger's gate.
proc syncff::diffusion {} {
    variable items
    variable poly_diff
    set count [llength $items]
    foreach row {n p} {
        if {$row eq "n"} {
            set diff ndiff
            set fet nfetlvt
        } else {
            set diff pdiff
            set fet pfetlvt
        }
        for {set i 0} {$i < $count} {incr i} {
            set item [lindex $items $i]
            set token [dict get $item $row]
            if {$token eq ""} continue
            set x0 [dict get $item x0]
            set x1 [dict get $item x1]
            if {[dict get $item kind] eq "gate" && [syncff::is_device $token]} {
                # A shorter finger than its column's stands in the middle, with source and drain
                # diffusion filling the column on either side.
                lassign [syncff::span $row [syncff::finger_width $row $i]] y0 y1
                set inset [syncff::inset $row $i]
                syncff::rect $fet [expr {$x0 + $inset}] $y0 [expr {$x1 - $inset}] $y1
                if {$inset > 0} {
                    syncff::rect $diff $x0 $y0 [expr {$x0 + $inset}] $y1
                    syncff::rect $diff [expr {$x1 - $inset}] $y0 $x1 $y1
                }
                continue
            }
            # A strip ends 0.06 past the contact of its last slot.
            set before [expr {$i > 0 ? [lindex $items [expr {$i - 1}]] : ""}]
            set after [expr {$i < $count - 1 ? [lindex $items [expr {$i + 1}]] : ""}]
            set half [expr {$::ursa::contact / 2.0 + $::ursa::contact_diff_end}]
            if {$before eq "" || [dict get $before $row] eq ""} {
                set x0 [expr {[syncff::cx [dict get $item name] $row] - $half}]
            }
            if {$after eq "" || [dict get $after $row] eq ""} {
                set x1 [expr {[syncff::cx [dict get $item name] $row] + $half}]
            }
            lassign [syncff::neighbours $row $i] left right
            if {$left eq ""} { set left $right }
            if {$right eq ""} { set right $left }
            lassign [syncff::span $row [expr {min($left, $right)}]] y0 y1
            syncff::rect $diff $x0 $y0 $x1 $y1
            if {abs($left - $right) > 1e-6} {
                # the wider part keeps the poly spacing from the narrower finger's gate
                set wx0 $x0
                set wx1 $x1
                if {$left < $right && $before ne "" && [dict get $before kind] eq "gate"
                        && [syncff::is_device [dict get $before $row]]} {
                    set wx0 [expr {$x0 + $poly_diff}]
                }
                if {$right < $left && $after ne "" && [dict get $after kind] eq "gate"
                        && [syncff::is_device [dict get $after $row]]} {
                    set wx1 [expr {$x1 - $poly_diff}]
                }
                lassign [syncff::span $row [expr {max($left, $right)}]] y0 y1
                syncff::rect $diff $wx0 $y0 $wx1 $y1
            }
        }
    }
}

# POLY
# Each gate column is one vertical bar over every y that it must reach; reach adds to it.
proc syncff::reach {name y} {
    variable items
    variable index
    set item [syncff::item $name]
    if {[dict exists $item reach]} {
        set reach [dict get $item reach]
        set reach [list [expr {min([lindex $reach 0], $y)}] [expr {max([lindex $reach 1], $y)}]]
    } else {
        set reach [list $y $y]
    }
    dict set item reach $reach
    lset items $index($name) $item
}

proc syncff::poly {} {
    variable items
    foreach item $items {
        if {[dict get $item kind] ne "gate"} continue
        set name [dict get $item name]
        foreach row {n p} {
            set token [dict get $item $row]
            if {![syncff::is_device $token]} continue
            lassign [syncff::span $row [lindex [syncff::device $token] 0]] y0 y1
            syncff::reach $name [expr {$y0 - $::ursa::poly_endcap}]
            syncff::reach $name [expr {$y1 + $::ursa::poly_endcap}]
        }
    }
    # Over a finger shorter than its column the bar narrows to the finger's length, from one
    # end cap to the other, so that the wider poly stays an end cap clear of the fill diffusion.
    set count [llength $items]
    for {set i 0} {$i < $count} {incr i} {
        set item [lindex $items $i]
        if {[dict get $item kind] ne "gate"} continue
        lassign [dict get $item reach] y0 y1
        set x0 [dict get $item x0]
        set x1 [dict get $item x1]
        set narrow {}
        foreach row {n p} {
            if {![syncff::is_device [dict get $item $row]]} continue
            set inset [syncff::inset $row $i]
            if {$inset <= 0} continue
            lassign [syncff::span $row [syncff::finger_width $row $i]] low high
            lappend narrow [list [expr {$low - $::ursa::poly_endcap}] [expr {$high + $::ursa::poly_endcap}] $inset]
        }
        set from $y0
        foreach part [lsort -real -index 0 $narrow] {
            lassign $part low high inset
            if {$low > $from} {
                syncff::rect poly $x0 $from $x1 $low
            }
            syncff::rect poly [expr {$x0 + $inset}] [expr {max($low, $y0)}] [expr {$x1 - $inset}] [expr {min($high, $y1)}]
            set from [expr {max($from, $high)}]
        }
        if {$from < $y1} {
            syncff::rect poly $x0 $from $x1 $y1
        }
    }
}

# Poly bar between two gate columns in the gap
proc syncff::bridge {from to} {
    set b [syncff::bands]
    lassign [dict get $b low] y0 y1
    set x0 [expr {min([dict get [syncff::item $from] x0], [dict get [syncff::item $to] x0])}]
    set x1 [expr {max([dict get [syncff::item $from] x1], [dict get [syncff::item $to] x1])}]
    syncff::rect poly $x0 $y0 $x1 $y1
    syncff::reach $from $y0
    syncff::reach $from $y1
    syncff::reach $to $y0
    syncff::reach $to $y1
}

# GATE CONTACTS
# Row A: li along y, so that a contact can stand 0.025 aside from a slot whose li crosses the
# gap. Row B: li along x, clear of the rail's li.
proc syncff::gate_contact {name row {offset 0.0}} {
    set b [syncff::bands]
    set half [expr {$::ursa::contact / 2.0}]
    set x [ursa::ongrid [expr {[syncff::x $name] + $offset}]]
    if {$row eq "A"} {
        set y [dict get $b row_a]
        syncff::rect poly [expr {$x - $half - $::ursa::poly_contact}] [expr {$y - $half - $::ursa::poly_contact_end}] \
            [expr {$x + $half + $::ursa::poly_contact}] [expr {$y + $half + $::ursa::poly_contact_end}]
        syncff::li [expr {$x - $half}] [expr {$y - $half - $::ursa::li_end}] \
            [expr {$x + $half}] [expr {$y + $half + $::ursa::li_end}]
    } else {
        set limit [syncff::row_b_limit]
        set w [lindex [syncff::device [dict get [syncff::item $name] n]] 0]
        if {$w > $limit + 1e-6} {
            error "syncff: the n finger at $name is $w um wide, more than the $limit um that a row B contact allows"
        }
        set y [dict get $b row_b]
        syncff::rect poly [expr {$x - $half - $::ursa::poly_contact_end}] [expr {$y - $half - $::ursa::poly_contact}] \
            [expr {$x + $half + $::ursa::poly_contact_end}] [expr {$y + $half + $::ursa::poly_contact}]
        syncff::li [expr {$x - $half - $::ursa::li_end}] [expr {$y - $half}] \
            [expr {$x + $half + $::ursa::li_end}] [expr {max($y + $half, [ursa::track 0] + $half)}]
    }
    syncff::rect pc [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    syncff::reach $name $y
    return $x
}

# Poly contact in row A on the slot between two bridged gate columns. Its poly fills the slot
# between the two gates, so that no notch is left beside it.
proc syncff::slot_contact {from to} {
    set b [syncff::bands]
    set half [expr {$::ursa::contact / 2.0}]
    set y [dict get $b row_a]
    set x0 [dict get [syncff::item $from] x1]
    set x1 [dict get [syncff::item $to] x0]
    set x [ursa::ongrid [expr {($x0 + $x1) / 2.0}]]
    syncff::rect poly $x0 [lindex [dict get $b low] 0] $x1 [expr {$y + $half + $::ursa::poly_contact_end}]
    syncff::reach $from [expr {$y + $half + $::ursa::poly_contact_end}]
    syncff::reach $to [expr {$y + $half + $::ursa::poly_contact_end}]
    syncff::li [expr {$x - $half}] [expr {$y - $half - $::ursa::li_end}] [expr {$x + $half}] [expr {$y + $half + $::ursa::li_end}]
    syncff::rect pc [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    return $x
}

# DIFFUSION CONTACTS
# One contact in slot name of row, centred on y, with its li along x, or along y when along
# is y
proc syncff::contact {name row y {along x}} {
    set half [expr {$::ursa::contact / 2.0}]
    lassign [syncff::contact_range $row $name] lo hi
    set y [ursa::ongrid $y]
    if {$y - $half < $lo - 1e-6 || $y + $half > $hi + 1e-6} {
        error "syncff: a contact at $y does not fit the $row diffusion of $name ($lo to $hi)"
    }
    set x [syncff::cx $name $row]
    set type [expr {$row eq "n" ? "ndc" : "pdc"}]
    syncff::rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    if {$along eq "x"} {
        syncff::li [expr {$x - $half - $::ursa::li_end}] [expr {$y - $half}] [expr {$x + $half + $::ursa::li_end}] [expr {$y + $half}]
    } else {
        syncff::li [expr {$x - $half}] [expr {$y - $half - $::ursa::li_end}] [expr {$x + $half}] [expr {$y + $half + $::ursa::li_end}]
    }
}

# y nearest want where a contact fits in slot name of row
proc syncff::fit {name row want} {
    set half [expr {$::ursa::contact / 2.0}]
    lassign [syncff::contact_range $row $name] lo hi
    return [ursa::ongrid [expr {min(max($want, $lo + $half), $hi - $half)}]]
}

# Vertical li of one contact's width at x between y0 and y1
proc syncff::riser {x y0 y1} {
    set half [expr {$::ursa::contact / 2.0}]
    syncff::li [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# Contact at the lowest (n) or highest (p) place in the slot, joined to its rail
proc syncff::rail {name row} {
    lassign [syncff::contact_range $row $name] lo hi
    set half [expr {$::ursa::contact / 2.0}]
    if {$row eq "n"} {
        syncff::contact $name n [expr {$lo + $half}] x
        syncff::riser [syncff::cx $name n] 0 [expr {$lo + $half}]
    } else {
        syncff::contact $name p [expr {$hi - $half}] x
        syncff::riser [syncff::cx $name p] [expr {$hi - $half}] [ursa::height]
    }
}

# n and p contacts of one slot joined across the gap; ny and py are the contacts' centres
proc syncff::cross {name ny py} {
    if {abs([syncff::cx $name n] - [syncff::cx $name p]) > 1e-6} {
        error "syncff: the n and p contacts of slot $name do not line up"
    }
    syncff::contact $name n $ny y
    syncff::contact $name p $py y
    syncff::riser [syncff::cx $name n] $ny $py
}

# SCHEMATIC
# Devices of the flop's .subckt: name (without X) -> {drain gate source width length m}
proc syncff::schematic {path cell} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    regsub -all {\n\+} $text " " text
    set inside 0
    set devices [dict create]
    foreach line [split $text "\n"] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[llength $words] == 0} continue
        if {[lindex $words 0] eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq [string tolower $cell]}]
            continue
        }
        if {[lindex $words 0] eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || ![string match x* [lindex $words 0]]} continue
        set parameters [dict create m 1]
        foreach word [lrange $words 6 end] {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                dict set parameters $key $value
            }
        }
        set name [string toupper [string range [lindex $words 0] 1 end]]
        dict set devices $name [list [string toupper [lindex $words 1]] [string toupper [lindex $words 2]] \
            [string toupper [lindex $words 3]] [dict get $parameters w] [dict get $parameters l] [dict get $parameters m]]
    }
    if {[dict size $devices] == 0} {
        error "syncff: no devices of $cell in $path"
    }
    return $devices
}

# Every planned finger sits between its device's drain and source, and every device has the
# fingers and total width that its size and the schematic give.
proc syncff::check {devices} {
    variable items
    variable sizes
    set count [dict create]
    set total [llength $items]
    for {set i 0} {$i < $total} {incr i} {
        set item [lindex $items $i]
        if {[dict get $item kind] ne "gate"} continue
        foreach row {n p} {
            set token [dict get $item $row]
            if {$token eq ""} continue
            set left [syncff::bare [dict get [lindex $items [expr {$i - 1}]] $row]]
            set right [syncff::bare [dict get [lindex $items [expr {$i + 1}]] $row]]
            if {$token eq "="} {
                if {$left ne $right} {
                    error "syncff: the $row diffusion under [dict get $item name] joins $left and $right"
                }
                continue
            }
            if {![dict exists $devices $token]} {
                error "syncff: $token is not a device of the schematic"
            }
            lassign [dict get $devices $token] drain gate source
            if {[lsort [list $left $right]] ne [lsort [list $drain $source]]} {
                error "syncff: finger of $token at [dict get $item name] lies between $left and $right, not $drain and $source"
            }
            dict incr count $token
        }
    }
    dict for {name device} $devices {
        lassign $device drain gate source width length m
        if {![dict exists $sizes $name]} {
            error "syncff: $name of the schematic has no size"
        }
        lassign [dict get $sizes $name] w l fingers
        set drawn [expr {[dict exists $count $name] ? [dict get $count $name] : 0}]
        if {$drawn != $fingers} {
            error "syncff: $name has $fingers fingers in its size but $drawn in the plan"
        }
        if {abs($w * $fingers - $width * $m) > 1e-6 || abs($l - $length) > 1e-6} {
            error "syncff: $name is drawn [expr {$w * $fingers}] by $l but the schematic has [expr {$width * $m}] by $length"
        }
    }
}

# FLOP
# One syncff_1 in three n strips: the clock inverters; the master latch with its inverter and
# the slave's inverter, gate and first feedback finger; the second feedback finger and the
# output inverter. MPI2 has its own column and reaches CLKP through MNM3's gate. Clock inverter
# outputs cross to the p row in li. CLKP runs on track 0 to row B contacts of its n fingers,
# CLKN on track 1 to row B contacts with a li stub and on track 5 to MNCP's gate. Track 2 is left
# free across the latches for sync2_1's CLK.
# net_map maps CLK, D and Q to the cell's nets and gives the prefix of the others.
proc syncff::flop {schematic size_table at net_map} {
    variable origin
    variable sizes
    variable nets
    set origin $at
    set sizes $size_table
    set nets $net_map
    set devices [syncff::schematic $schematic syncff_1]
    set b [syncff::bands]
    set half [expr {$::ursa::contact / 2.0}]
    # a row A contact beside a slot whose li crosses the gap stands this far aside
    set aside 0.025

    syncff::plan_reset
    # clock inverters
    syncff::slot s0 CLKN CLKN
    syncff::gate k1 MNCN MPCN
    syncff::slot s1 VGND VPWR
    syncff::gate k2 MNCP MPCP
    syncff::slot s2 CLKP CLKP
    syncff::gap g0
    # master feedback, input and inverter
    syncff::slot a0 M1 ""
    syncff::gate a1 MNM3 ""
    syncff::slot a1s NM ""
    syncff::gate a2 MNM2 ""
    syncff::slot a2s VGND VPWR
    syncff::gate a3 MNM2 MPM2
    syncff::slot a3s NM ~PM
    syncff::gate a4 MNM3 =
    syncff::slot a4s M1 ~PM
    syncff::gate a5 MNI2 MPM3
    syncff::slot a5s ~NI M1
    syncff::gate a6 = MPI2
    syncff::slot a6s ~NI ~PI
    syncff::gate a7 MNI1 MPI1
    syncff::slot a7s VGND VPWR
    syncff::gate a8 MNM1 MPM1
    syncff::slot a8s M2 M2
    syncff::gate a9 MNM1 ""
    # slave inverter, gate and first feedback finger
    syncff::slot a9s VGND VPWR
    syncff::gate b1 MNS1 MPS1
    syncff::slot b1s S2 S2
    syncff::gate b2 MNS1 ""
    syncff::slot b2s VGND ""
    syncff::gate b3 MNS2 ""
    syncff::slot b3s NS M2
    syncff::gate b4 MNS3 MPT
    syncff::slot b4s S1 S1
    syncff::gate b5 MNT MPS3
    syncff::slot b5s M2 ~PS
    syncff::gap g1 "" ~PS
    # second feedback finger, output inverter
    syncff::slot c0 S1 ~PS
    syncff::gate c1 MNS3 =
    syncff::slot c1s NS ~PS
    syncff::gate c2 MNS2 MPS2
    syncff::slot c2s VGND VPWR
    syncff::gate c3 MNQ MPQ
    syncff::slot c3s Q Q

    syncff::check $devices
    set right [syncff::place]
    syncff::diffusion

    # RAILS
    foreach name {s1 a2s a7s a9s b2s c2s} {
        syncff::rail $name n
    }
    foreach name {s1 a2s a7s a9s c2s} {
        syncff::rail $name p
    }

    # CONTACT HEIGHTS
    # p contacts stay clear of row A's li; n contacts that reach track 3 stand clear of row A
    # contacts beside them.
    set row_a [dict get $b row_a]
    set p_contact [expr {$row_a + $half + $::ursa::li_end + [ursa::get kit.li1_space] + $::ursa::li_end + $half}]
    set n_upper [expr {[dict get $b ntop] - $::ursa::contact_diff_end - $half}]
    set n_middle [ursa::track 2]
    set gap_top [expr {$row_a + $half}]
    set track6_top [expr {[ursa::track 6] + $half}]
    set track5_bottom [expr {[ursa::track 5] - $half}]
    set track1_top [expr {[ursa::track 1] + $half}]

    # CLK, by track 2 to its pin; CLKN, the CLK inverter's output crossing, to track 1 and 5
    set clk_x [syncff::gate_contact k1 A $aside]
    syncff::pad 4 $clk_x
    syncff::jog CLK 4 2 $clk_x
    set x [syncff::cx s0 n]
    syncff::cross s0 [expr {[lindex [syncff::contact_range n s0] 0] + $half}] $p_contact
    syncff::connect CLKN 1 $x
    syncff::connect CLKN 5 $x
    set x [syncff::gate_contact k2 A -$aside]
    syncff::pad 4 $x
    syncff::jog CLKN 4 5 $x
    foreach name {a5 b4 c1} {
        set x [syncff::gate_contact $name B]
        syncff::riser $x [dict get $b row_b] $track1_top
        syncff::connect CLKN 1 $x
    }

    # CLKP: the CLKN inverter's output crossing down to track 0; MPI2's contact joins MNM3's
    # gate in li over MNI2
    set x [syncff::cx s2 n]
    set y [expr {[lindex [syncff::contact_range n s2] 0] + $half}]
    syncff::cross s2 $y $p_contact
    syncff::riser $x [expr {[ursa::track 0] - $half}] $y
    syncff::connect CLKP 0 $x
    foreach name {a1 a4 b5} {
        syncff::connect CLKP 0 [syncff::gate_contact $name B]
    }
    set from [syncff::gate_contact a4 A -$aside]
    set to [syncff::gate_contact a6 A $aside]
    syncff::li $from [expr {$row_a - $half}] $to [expr {$row_a + $half}]

    # D
    set d_x [syncff::gate_contact a7 A]
    syncff::connect D 4 $d_x

    # M1: n drains by track 3, MPI2's drain by track 5, both down from the inverter's gates
    syncff::contact a0 n $n_upper y
    syncff::connect M1 3 [syncff::cx a0 n]
    syncff::contact a4s n $n_upper y
    syncff::connect M1 3 [syncff::cx a4s n]
    syncff::contact a5s p $p_contact y
    syncff::riser [syncff::cx a5s p] $track5_bottom $p_contact
    syncff::connect M1 5 [syncff::cx a5s p]
    syncff::bridge a8 a9
    set x [syncff::gate_contact a9 A $aside]
    syncff::pad 4 $x
    syncff::jog M1 4 3 $x
    syncff::jog M1 4 5 $x

    # NM: li over MNM2's fingers, above their shared VGND contact
    syncff::contact a1s n $n_middle x
    syncff::contact a3s n $n_middle x
    syncff::li [syncff::cx a1s n] [expr {$n_middle - $half}] [syncff::cx a3s n] [expr {$n_middle + $half}]

    # M2: the feedback's gates from a contact between them up to track 6, along it to the
    # inverter's crossing, the slave's gate p drain and MNT's drain
    syncff::bridge a2 a3
    set x [syncff::slot_contact a2 a3]
    syncff::pad 4 $x
    syncff::jog M2 4 6 $x
    syncff::cross a8s $n_middle $p_contact
    syncff::contact b3s p $p_contact y
    foreach name {a8s b3s} {
        set x [syncff::cx $name p]
        syncff::riser $x $p_contact $track6_top
        syncff::connect M2 6 $x
    }
    set x [syncff::cx b5s n]
    set y [expr {[lindex [syncff::contact_range n b5s] 0] + $half}]
    syncff::contact b5s n $y y
    syncff::riser $x $y $track6_top
    syncff::connect M2 6 $x

    # S1: the inverter's gates down to track 3, along it to the crossing and the second feedback
    # finger's drain; two tracks from S2's run on track 5, which keeps the pair's coupling small
    syncff::bridge b1 b2
    set x [syncff::gate_contact b1 A -$aside]
    syncff::pad 4 $x
    syncff::jog S1 4 3 $x
    syncff::cross b4s [syncff::fit b4s n $n_upper] $p_contact
    syncff::connect S1 3 [syncff::cx b4s n]
    syncff::contact c0 n $n_upper y
    syncff::connect S1 3 [syncff::cx c0 n]

    # S2: the inverter's crossing joins MNS2's first gate in li and the others by track 5
    set x [syncff::cx b1s n]
    syncff::cross b1s $n_middle $p_contact
    syncff::connect S2 5 $x
    set gate_x [syncff::gate_contact b3 A -$aside]
    syncff::li $x [expr {$row_a - $half}] $gate_x [expr {$row_a + $half}]
    syncff::bridge c2 c3
    set x [syncff::slot_contact c2 c3]
    syncff::pad 4 $x
    syncff::jog S2 4 5 $x

    # NS: both halves rise into the gap to track 4
    foreach name {b3s c1s} {
        set x [syncff::cx $name n]
        syncff::contact $name n $n_upper y
        syncff::riser $x $n_upper $gap_top
        syncff::connect NS 4 $x
    }

    # Q: its crossing reaches track 6 for the pin and track 4 for sync2_1's MID
    set q_x [syncff::cx c3s n]
    syncff::cross c3s $n_middle $p_contact
    syncff::riser $q_x $p_contact $track6_top

    # The CLK pin stands one met2 column right of the gate, clear of the CLKN crossing's pad on
    # track 1, and met1 fills the notch between the pin and the jog from the gate.
    set pitch [ursa::get met2.pitch]
    set clk_pin [expr {[ursa::get met2.offset] + ceil(($origin + $clk_x - [ursa::get met2.offset]) / $pitch) * $pitch - $origin}]
    set pin_half [expr {[ursa::get pins.height] / 2.0}]
    syncff::rect metal1 [expr {$clk_x - [ursa::get met1.wire_width] / 2.0}] [expr {[ursa::track 2] - $pin_half}] \
        [expr {$clk_pin + [ursa::get pins.width] / 2.0}] [expr {[ursa::track 2] + $pin_half}]

    syncff::poly
    return [dict create right [expr {$origin + $right}] d [expr {$origin + $d_x}] clk [expr {$origin + $clk_x}] \
        clk_pin [expr {$origin + $clk_pin}] q [expr {$origin + $q_x}]]
}

# CELLS
# syncff_1 is one flop and a well tap; sync2_1 is two of each, the first's Q on the second's D,
# sharing CLK on track 2. A flop is wider than the 15 um tap reach, so two flops side by side
# between a row's taps would leave diffusion out of reach at their shared edge; each flop
# therefore brings its own tap.
proc syncff::cell {name sizes} {
    set schematic cells/syncff_1/syncff_1.spice
    set keepout [ursa::get keepout.diff_side]
    set site [ursa::get site.width]
    set tap_width [expr {[ursa::get tap.sites] * $site}]
    ursa::begin $name
    ursa::ports {{CLK signal input} {D signal input} {VGND ground bidirectional} {VPWR power bidirectional} {Q signal output}}
    set holes {}
    set at 0.0
    set flops {}
    set count [expr {$name eq "syncff_1" ? 1 : 2}]
    for {set index 0} {$index < $count} {incr index} {
        if {$count == 1} {
            set map [dict create CLK CLK D D Q Q prefix ""]
        } elseif {$index == 0} {
            set map [dict create CLK CLK D D Q MID prefix first_]
        } else {
            set map [dict create CLK CLK D MID Q Q prefix second_]
        }
        set flop [syncff::flop $schematic $sizes $at $map]
        lappend flops $flop
        set tap_at [expr {ceil(([dict get $flop right] + $keepout) / $site - 1e-9) * $site}]
        set holes [concat $holes [ursa::well_taps [expr {$tap_at + $tap_width / 2.0}]]]
        set at [expr {$tap_at + $tap_width}]
    }
    set first [lindex $flops 0]
    set last [lindex $flops end]
    if {$count == 2} {
        syncff::link $first $last
    }
    set pins [list D 4 [dict get $first d] CLK 2 [dict get $first clk_pin] Q 6 [dict get $last q]]
    ursa::connect Q 6 [dict get $last q]

    ursa::frame [expr {int(round($at / $site))}]
    ursa::rails
    ursa::nwell
    ursa::implants $holes
    ursa::lvtn
    ursa::marker
    foreach {net track x} $pins {
        set pin [syncff::pin $net $track $x]
        ursa::touch $net $track [lindex $pin 0]
    }
    ursa::route
    ursa::finish build/gds build/lef
    return [ursa::width]
}

# A pin on the met2 column nearest x
proc syncff::pin {net track x} {
    set direction [expr {$net eq "Q" ? "output" : "input"}]
    return [ursa::pin $net $track $x $direction]
}

# Between two flops CLK runs on track 2, joined by each flop's jog from its gate. MID runs on
# met2 over track 4, from the first flop's Q crossing to the second's D contact, because no met1
# track is free across the second flop's clock inverters and master.
proc syncff::link {first second} {
    variable origin
    set origin 0.0
    set y [ursa::track 4]
    set q [dict get $first q]
    set d [dict get $second d]
    ursa::mcon_pad $q $y
    foreach x [list $q $d] {
        syncff::via1 $x $y
    }
    set half [expr {[ursa::get kit.met2_width] / 2.0}]
    ursa::rect metal2 $q [expr {$y - $half}] $d [expr {$y + $half}]
}

# via1 with its met1 and met2 pads, long enclosure along x. Magic cuts a via1 square inside
# the drawn contact with the enclosure as border, so the contact is drawn that much larger.
proc syncff::via1 {x y} {
    variable origin
    set cut [expr {[ursa::get kit.via1_size] / 2.0 + [ursa::get kit.via1_enclosure]}]
    lassign [ursa::get derived.via1_pad] w h
    foreach layer {metal1 metal2} {
        ursa::rect $layer [expr {$origin + $x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$origin + $x + $w / 2.0}] [expr {$y + $h / 2.0}]
    }
    ursa::rect via1 [expr {$origin + $x - $cut}] [expr {$y - $cut}] [expr {$origin + $x + $cut}] [expr {$y + $cut}]
}
