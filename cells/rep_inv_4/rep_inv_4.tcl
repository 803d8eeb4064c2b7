source layout/ursa.tcl
ursa::init build/template/rules.tcl

# SIZE
# The cell takes exactly the sites of bsrep_4. p_share is p fingers per n finger, from
# benches/rep_inv_share.py: the least worst skew in a chain into a segment needs only about
# one p finger per hundred n fingers, because the slow rising edge also delays the falling
# edge of the next stage.
set sites 1088
set p_share 0.0095

namespace eval repinv {}

# ROW GEOMETRY
# The n row runs up to the gate contacts on met1 track 4. Both rows stay clear of the
# rails' li, so that drain stripes need no cut where they meet a rail.
proc repinv::bands {} {
    set rail [expr {[ursa::get rails.width] / 2.0}]
    set lvtn_margin [ursa::get kit.lvtn_enclose_gate]
    set li_reach [expr {[ursa::get kit.li1_space] + $::ursa::li_end - $::ursa::contact_diff}]
    set gate_row [ursa::track 4]
    set nbottom [expr {max([ursa::get lvtn.bottom] + $lvtn_margin, $rail + $li_reach)}]
    set ntop [expr {$gate_row - $::ursa::contact / 2.0 - $::ursa::poly_contact_diff}]
    set pbottom [expr {max([ursa::get nwell.bottom] + [ursa::get kit.nwell_enclose_pdiff], \
        [ursa::get implant.boundary] + [ursa::get kit.implant_enclose_diff])}]
    set ptop [expr {min([ursa::get lvtn.top] - $lvtn_margin, [ursa::height] - $rail - $li_reach)}]
    set bar [expr {$::ursa::contact / 2.0 + $::ursa::poly_contact}]
    return [dict create nbottom [ursa::ongrid $nbottom] ntop [ursa::ongrid $ntop] \
        pbottom [ursa::ongrid $pbottom] ptop [ursa::ongrid $ptop] gate_row $gate_row \
        bar_bottom [ursa::ongrid [expr {$gate_row - $bar}]] bar_top [ursa::ongrid [expr {$gate_row + $bar}]]]
}

# Finger pitch and the length of a strip of count fingers
proc repinv::pitch {l} {
    return [expr {$l + $::ursa::contact + 2 * $::ursa::contact_gate}]
}

proc repinv::strip_length {l count} {
    set end [expr {$::ursa::contact_diff_end + $::ursa::contact + $::ursa::contact_gate}]
    set inner [expr {$::ursa::contact + 2 * $::ursa::contact_gate}]
    return [expr {2 * $end + $count * $l + max($count - 1, 0) * $inner}]
}

# TAP PLAN
# Tap centres on site boundaries, at both ends and between, so that the segments between
# neighbouring taps are at most span long
proc repinv::tap_centres {span} {
    set site [ursa::get site.width]
    set half [expr {[ursa::get tap.sites] * $site / 2.0}]
    set first $half
    set last [expr {[ursa::width] - $half}]
    set count [expr {int(ceil(($last - $first) / $span - 1e-9))}]
    set result {}
    for {set i 0} {$i <= $count} {incr i} {
        set x [expr {$first + ($last - $first) * $i / double($count)}]
        lappend result [ursa::ongrid [expr {round($x / $site) * $site}]]
    }
    return $result
}

# Fingers of the n row between two taps, an even count so that both ends are VGND stripes
proc repinv::n_count {left right l clearance} {
    set room [expr {$right - $left - 2 * $clearance}]
    set count [expr {int(floor(($room - [repinv::strip_length $l 1]) / [repinv::pitch $l] + 1e-9)) + 1}]
    if {$count % 2} { incr count -1 }
    if {$count < 2} {
        error "repinv: no room for fingers between taps at $left and $right"
    }
    return $count
}

# Spreads total fingers over the segments as evenly as possible, none above its limit
proc repinv::spread {total limits} {
    set counts {}
    set segments [llength $limits]
    for {set i 0} {$i < $segments} {incr i} {
        set share [expr {($total * ($i + 1)) / $segments - ($total * $i) / $segments}]
        if {$share > [lindex $limits $i]} {
            error "repinv: $share p fingers do not fit over [lindex $limits $i] n fingers"
        }
        lappend counts $share
    }
    return $counts
}

# SEGMENT
# One n strip with a centred p strip over it. Gates join in a poly bar along the gate row,
# contacted at every VGND stripe. Drain stripes reach across the gap to the p drains in li,
# under the bar.
proc repinv::segment {x0 ncount pcount l wn wp b} {
    set pitch [repinv::pitch $l]
    set half [expr {$::ursa::contact / 2.0}]
    set rail [expr {[ursa::get rails.width] / 2.0}]
    set nrow [ursa::fingers nfetlvt $x0 [dict get $b nbottom] $wn $l $ncount]
    set first [expr {2 * (($ncount - $pcount) / 4)}]
    set px0 [ursa::ongrid [expr {$x0 + $first * $pitch}]]
    set prow {}
    if {$pcount > 0} {
        set prow [ursa::fingers pfetlvt $px0 [dict get $b pbottom] $wp $l $pcount]
    }

    # gates and bar
    set gates [dict get $nrow gate]
    set y_low [expr {[dict get $b nbottom] - $::ursa::poly_endcap}]
    set y_high [expr {[dict get $b pbottom] + $wp + $::ursa::poly_endcap}]
    foreach g $gates index [lsearch -all $gates *] {
        set top [dict get $b bar_top]
        if {$index >= $first && $index < $first + $pcount} {
            set top $y_high
        }
        ursa::rect poly [expr {$g - $l / 2.0}] $y_low [expr {$g + $l / 2.0}] $top
    }
    ursa::rect poly [expr {[lindex $gates 0] - $l / 2.0}] [dict get $b bar_bottom] \
        [expr {[lindex $gates end] + $l / 2.0}] [dict get $b bar_top]

    # S/D stripes
    lassign [dict get $nrow li] nlo nhi
    set plo ""
    if {$pcount > 0} {
        lassign [dict get $prow li] plo phi
    }
    foreach x [dict get $nrow sd] index [lsearch -all [dict get $nrow sd] *] {
        if {$index % 2 == 0} {
            ursa::rect li [expr {$x - $half}] $rail [expr {$x + $half}] $nlo
            ursa::poly_contact $x [dict get $b gate_row] x
            ursa::connect A 4 $x
            if {$pcount > 0 && $index >= $first && $index <= $first + $pcount} {
                ursa::rect li [expr {$x - $half}] $phi [expr {$x + $half}] [expr {[ursa::height] - $rail}]
            }
        } else {
            ursa::connect Y 2 $x
            if {$pcount > 0 && $index > $first && $index <= $first + $pcount} {
                ursa::rect li [expr {$x - $half}] $nhi [expr {$x + $half}] $plo
            }
        }
    }
    return [dict get $nrow x1]
}

# CELL
proc repinv::build {name sites share} {
    set l 0.35
    set b [repinv::bands]
    set wn [expr {[dict get $b ntop] - [dict get $b nbottom]}]
    set wp [expr {[dict get $b ptop] - [dict get $b pbottom]}]

    ursa::begin $name $sites
    # The cell's own taps tie its wells to the rails, so it has no well ports.
    ursa::ports {{A signal input} {VGND ground bidirectional} {VPWR power bidirectional} {Y signal output}}

    # A strip keeps the implant enclosure from the opposite implant around each tap. Taps
    # stand at most 1 um less than twice their reach apart, which leaves margin for the
    # diffusion in the middle of a strip.
    set clearance [expr {[ursa::get tap.sites] * [ursa::get site.width] / 2.0 + [ursa::get kit.implant_enclose_diff]}]
    set taps [repinv::tap_centres [expr {2 * [ursa::get tap.distance] - 1.0}]]
    set ncounts {}
    foreach left [lrange $taps 0 end-1] right [lrange $taps 1 end] {
        lappend ncounts [repinv::n_count $left $right $l $clearance]
    }
    set ntotal [tcl::mathop::+ {*}$ncounts]
    set ptotal [expr {int(round($share * $ntotal))}]
    set pcounts [repinv::spread $ptotal $ncounts]

    set holes {}
    foreach x $taps {
        set holes [concat $holes [ursa::well_taps $x]]
    }
    foreach left [lrange $taps 0 end-1] right [lrange $taps 1 end] ncount $ncounts pcount $pcounts {
        set length [repinv::strip_length $l $ncount]
        set x0 [ursa::ongrid [expr {($left + $right - $length) / 2.0}]]
        repinv::segment $x0 $ncount $pcount $l $wn $wp $b
    }

    ursa::rails
    ursa::nwell
    ursa::implants $holes
    ursa::lvtn
    ursa::marker

    # pins on the first VGND stripe of the first strip and the last drain stripe of the last
    set first_x [lindex [lsort -real $::ursa::runs(A,4)] 0]
    set last_x [lindex [lsort -real $::ursa::runs(Y,2)] end]
    set a_pin [ursa::pin A 4 $first_x input]
    set y_pin [ursa::pin Y 2 $last_x output]
    ursa::touch A 4 [lindex $a_pin 0]
    ursa::touch Y 2 [lindex $y_pin 0]
    ursa::route
    ursa::finish build/gds build/lef

    puts "$name: $sites sites, [llength $taps] taps, n fingers $ntotal ($ncounts), p fingers $ptotal,\
        wn $wn wp $wp l $l"
}

repinv::build rep_inv_4 $sites $p_share
