namespace eval bsrep {}

# ROW GEOMETRY
# Diffusion bands of the lvt devices, with the row of gate contacts between them on met1
# track 4, and the band left for an n-well island. An island stays nwell.2a clear of the
# flipped row's well above and of a mirrored island below.
proc bsrep::bands {} {
    set rail [expr {[ursa::get rails.width] / 2.0}]
    set lvtn_margin [ursa::get kit.lvtn_enclose_gate]
    set gate_row [ursa::track 4]
    set space [ursa::get kit.nwell_space]
    set enclose [ursa::get kit.nwell_enclose_pdiff]
    set nbottom [expr {max([ursa::get lvtn.bottom] + $lvtn_margin, $rail + [ursa::get kit.li1_space] + $::ursa::li_end - $::ursa::contact_diff)}]
    set ntop [expr {$gate_row - $::ursa::contact / 2.0 - $::ursa::poly_contact_diff}]
    set pbottom [expr {max([ursa::get nwell.bottom] + $enclose, [ursa::get implant.boundary] + [ursa::get kit.implant_enclose_diff])}]
    set ptop [expr {min([ursa::get lvtn.top] - $lvtn_margin, [ursa::height] - $rail - [ursa::get kit.li1_space] - $::ursa::li_end + $::ursa::contact_diff)}]
    set island_top [expr {[ursa::height] - [ursa::get nwell.overhang] - $space}]
    set island_bottom [expr {$space / 2.0}]
    return [dict create nbottom [ursa::ongrid $nbottom] ntop [ursa::ongrid $ntop] \
        pbottom [ursa::ongrid $pbottom] ptop [ursa::ongrid $ptop] gate_row $gate_row \
        island_bottom [ursa::ongrid $island_bottom] island_top [ursa::ongrid $island_top] \
        island_ptop [ursa::ongrid [expr {$island_top - $enclose}]] \
        island_pbottom [ursa::ongrid [expr {$island_bottom + $enclose}]]]
}

# S/D stripe of a finger row, stretched in li to reach y
proc bsrep::stretch {row index y} {
    set x [lindex [dict get $row sd] $index]
    set half [expr {$::ursa::contact / 2.0}]
    lassign [dict get $row li] lo hi
    if {$y < $lo} {
        ursa::rect li [expr {$x - $half}] $y [expr {$x + $half}] $hi
    } else {
        ursa::rect li [expr {$x - $half}] $lo [expr {$x + $half}] $y
    }
}

# Gate of a finger row taken up to a poly contact at y
proc bsrep::gate_up {row index y {connect {}}} {
    set g [lindex [dict get $row gate] $index]
    set l [dict get $row l]
    ursa::rect poly [expr {$g - $l / 2.0}] [expr {[dict get $row y0] - $::ursa::poly_endcap}] [expr {$g + $l / 2.0}] $y
    # on the top track the li pad takes its long enclosure along x, to stay clear of the rail
    set along [expr {abs($y - [ursa::track end]) < 1e-6 ? "x" : "y"}]
    ursa::poly_contact $g $y $along
    if {$connect ne ""} {
        lassign $connect net track
        ursa::connect $net $track $g
    }
    return $g
}

# INVERTER
# n fingers under p fingers, with one poly bar joining every gate at the gate row and a
# contact on the bar past the last stripe. The S/D stripes alternate rail and output, and the
# p output stripes line up over the n ones: a single p finger is shifted to match when the
# lengths differ. Several p fingers of another length cannot line up, so their row starts
# past the n row and each p output stripe comes down in li to the output track.
proc bsrep::inverter {x0 spec out out_track} {
    set b [bsrep::bands]
    lassign [dict get $spec n] wn ln mn
    lassign [dict get $spec p] wp lp mp
    set beside [expr {$mp > 1 && abs($ln - $lp) > 1e-6}]
    set ny0 [expr {[dict get $b ntop] - $wn}]
    set py0 [dict get $b pbottom]
    if {$beside} {
        set px0 [expr {$x0 + 2 * ($::ursa::contact_diff_end + $::ursa::contact + $::ursa::contact_gate) \
            + $mn * $ln + ($mn - 1) * ($::ursa::contact + 2 * $::ursa::contact_gate)}]
    } else {
        set px0 [expr {$x0 + $ln - $lp}]
    }
    if {$px0 < $x0} {
        set shift [expr {$x0 - $px0}]
        set x0 [expr {$x0 + $shift}]
        set px0 [expr {$px0 + $shift}]
    }
    set nrow [ursa::fingers nfetlvt $x0 $ny0 $wn $ln $mn]
    set prow [ursa::fingers pfetlvt $px0 $py0 $wp $lp $mp]
    set row_y [dict get $b gate_row]
    set bar_lo [expr {$row_y - $::ursa::contact / 2.0 - $::ursa::poly_contact}]
    set bar_hi [expr {$row_y + $::ursa::contact / 2.0 + $::ursa::poly_contact}]
    set half [expr {$::ursa::contact / 2.0}]

    set last [expr {max([lindex [dict get $nrow sd] end], [lindex [dict get $prow sd] end])}]
    set pcx [expr {$last + $half + [ursa::get kit.li1_space] + $half + $::ursa::li_end}]
    set first [expr {min([lindex [dict get $nrow gate] 0] - $ln / 2.0, [lindex [dict get $prow gate] 0] - $lp / 2.0)}]
    ursa::rect poly $first $bar_lo [expr {$pcx + $half + $::ursa::poly_contact_end}] $bar_hi
    foreach g [dict get $nrow gate] {
        ursa::rect poly [expr {$g - $ln / 2.0}] [expr {$ny0 - $::ursa::poly_endcap}] [expr {$g + $ln / 2.0}] $bar_lo
    }
    foreach g [dict get $prow gate] {
        ursa::rect poly [expr {$g - $lp / 2.0}] $bar_hi [expr {$g + $lp / 2.0}] [expr {$py0 + $wp + $::ursa::poly_endcap}]
    }
    ursa::poly_contact $pcx $row_y x

    set index 0
    foreach x [dict get $nrow sd] {
        if {$index % 2 == 0} {
            bsrep::stretch $nrow $index 0
        } else {
            ursa::connect $out $out_track $x
        }
        incr index
    }
    set index 0
    foreach x [dict get $prow sd] {
        if {$index % 2 == 0} {
            bsrep::stretch $prow $index [ursa::height]
        } else {
            if {$beside} {
                bsrep::stretch $prow $index [expr {[ursa::track $out_track] - $half}]
                ursa::connect $out $out_track $x
                incr index
                continue
            }
            if {abs($x - [lindex [dict get $nrow sd] $index]) > 1e-6} {
                error "bsrep: p output stripe $index does not line up with the n one"
            }
            ursa::rect li [expr {$x - $half}] [lindex [dict get $nrow li] 0] [expr {$x + $half}] [lindex [dict get $prow li] 1]
        }
        incr index
    }
    set right [expr {max([dict get $nrow x1], [dict get $prow x1], $pcx + $half + $::ursa::li_end)}]
    return [dict create x1 $right pc $pcx nrow $nrow prow $prow p_x1 [dict get $prow x1] \
        p_x0 [expr {min($x0, $px0)}]]
}

# Splits an input inverter into groups of at most limit n fingers, with the p fingers
# spread over them, so that well taps can stand between the groups
proc bsrep::split {n p limit} {
    lassign $n wn ln mn
    lassign $p wp lp mp
    if {$limit <= 0} {
        set limit $mn
    }
    set count [expr {($mn + $limit - 1) / $limit}]
    if {$mp < $count} {
        error "bsrep: $mp p fingers cannot be spread over $count inverter groups"
    }
    set parts {}
    for {set i 0} {$i < $count} {incr i} {
        set ni [expr {$mn / $count + ($i < $mn % $count ? 1 : 0)}]
        set pi [expr {$mp / $count + ($i < $mp % $count ? 1 : 0)}]
        lappend parts [dict create n [list $wn $ln $ni] p [list $wp $lp $pi]]
    }
    return $parts
}

# Substrate tap alone, centred on x, for n-channel rows that stand where the VPWR well is cut.
# Returns its implant hole.
proc bsrep::substrate_tap {x} {
    set half [expr {$::ursa::contact / 2.0}]
    set gap [ursa::get implant.rail_gap]
    set zone [ursa::get implant.tap_zone]
    set enclose [ursa::get kit.implant_enclose_diff]
    set rail [expr {[ursa::get rails.width] / 2.0}]
    set span [expr {[ursa::get tap.sites] * [ursa::get site.width] / 2.0}]
    set cy [ursa::tap_column psd psc $x [expr {$gap + $enclose}] [expr {$zone - $enclose}]]
    ursa::rect li [expr {$x - $half}] $rail [expr {$x + $half}] [expr {$cy + $half + $::ursa::li_end}]
    return [list [expr {$x - $span}] $gap [expr {$x + $span}] $zone PSDM]
}

# FINGER STRIP
# A row of fingers of one device. The S/D stripes alternate between two nets, each given as
# {net rail} (stretched into its rail) or {net track} (contacted to that met1 track). Every
# gate has its own poly contact on gate_track, so gates must be long enough for a stripe
# stretched past them.
proc bsrep::strip {type x0 y0 w l m even odd gate gate_track} {
    set row [ursa::fingers $type $x0 $y0 $w $l $m]
    set index 0
    foreach x [dict get $row sd] {
        lassign [expr {$index % 2 == 0 ? $even : $odd}] net where
        if {$where eq "rail"} {
            bsrep::stretch $row $index [expr {$type eq "nfetlvt" ? 0 : [ursa::height]}]
        } else {
            set y [ursa::track $where]
            set half [expr {$::ursa::contact / 2.0}]
            lassign [dict get $row li] lo hi
            if {$y + $half > $hi} { bsrep::stretch $row $index [expr {$y + $half}] }
            if {$y - $half < $lo} { bsrep::stretch $row $index [expr {$y - $half}] }
            ursa::connect $net $where $x
        }
        incr index
    }
    for {set index 0} {$index < $m} {incr index} {
        bsrep::gate_up $row $index [ursa::track $gate_track] [list $gate $gate_track]
    }
    return $row
}

# ISLAND
# An n-well island tied to plate_net: well taps at both ends and between groups of capacitor
# fingers, so that no p-diffusion is far from a tap, then any further strips. Capacitor gates
# are contacted above the island and dropped in li over their own channels to gate_track.
proc bsrep::island_tap {x y0 y1 net track} {
    set half [expr {$::ursa::contact / 2.0}]
    set tap_x [expr {$x + $half + 0.005}]
    set cy [ursa::ongrid [expr {($y0 + $y1) / 2.0}]]
    ursa::tap_column nsd nsc $tap_x [expr {$cy - $half - $::ursa::tap_contact_end}] [expr {$cy + $half + $::ursa::tap_contact_end}]
    set track_y [ursa::track $track]
    ursa::rect li [expr {$tap_x - $half}] [expr {min($cy - $half - $::ursa::li_end, $track_y - $half)}] \
        [expr {$tap_x + $half}] [expr {max($cy + $half + $::ursa::li_end, $track_y + $half)}]
    ursa::connect $net $track $tap_x
    return [list $x [expr {$tap_x + $half + 0.005}]]
}

proc bsrep::island {x0 caps plate_net plate_track group} {
    set b [bsrep::bands]
    set half [expr {$::ursa::contact / 2.0}]
    set ptop [dict get $b island_ptop]
    set pbottom [dict get $b island_pbottom]
    set contact_y [ursa::ongrid [expr {$ptop + $::ursa::poly_contact_pdiff + $::ursa::contact / 2.0}]]
    set space [ursa::get kit.diff_space]
    set taps {}
    set x [expr {$x0 + [ursa::get kit.nwell_enclose_pdiff]}]
    set tap [bsrep::island_tap $x $pbottom $ptop $plate_net $plate_track]
    lappend taps $tap
    set x [expr {[lindex $tap 1] + $space}]
    foreach cap $caps {
        lassign $cap spec gate_net gate_track
        lassign $spec w l m
        set y0 [expr {$ptop - $w}]
        if {$y0 < $pbottom - 1e-6} {
            error "bsrep: capacitor width $w does not fit the island band"
        }
        set left $m
        while {$left > 0} {
            set count [expr {min($left, $group)}]
            set row [ursa::fingers pfetlvt $x $y0 $w $l $count]
            for {set index 0} {$index < $count} {incr index} {
                set g [bsrep::gate_up $row $index $contact_y]
                set ty [ursa::track $gate_track]
                ursa::rect li [expr {$g - $half}] [expr {$ty - $half}] [expr {$g + $half}] $contact_y
                ursa::connect $gate_net $gate_track $g
            }
            foreach sd [dict get $row sd] {
                ursa::connect $plate_net $plate_track $sd
            }
            set x [expr {[dict get $row x1] + $space}]
            incr left -$count
            if {$left > 0} {
                set tap [bsrep::island_tap $x $pbottom $ptop $plate_net $plate_track]
                lappend taps $tap
                set x [expr {[lindex $tap 1] + $space}]
            }
        }
    }
    return [dict create x0 $x0 next $x taps $taps]
}

# Closes an island with a last well tap at x and returns its right edge
proc bsrep::island_end {island x plate_net plate_track} {
    set b [bsrep::bands]
    set tap [bsrep::island_tap $x [dict get $b island_pbottom] [dict get $b island_ptop] $plate_net $plate_track]
    dict lappend island taps $tap
    dict set island x1 [expr {[lindex $tap 1] + [ursa::get kit.nwell_enclose_pdiff]}]
    return $island
}

# FINGER CAPACITOR
# Horizontal met2 fingers between y0 and y1 over an island, alternating between the plate net
# (joined by a spine at x0) and the coupled net (spine at x1). Each spine drops a via1 onto its
# net's met1 track, where that track already carries the net.
proc bsrep::comb {x0 x1 y0 y1 plate plate_track coupled coupled_track} {
    set width [ursa::get kit.met2_width]
    set space [ursa::get kit.met2_space]
    set via [expr {[ursa::get kit.via1_size] + 2 * [ursa::get kit.via1_enclosure]}]
    set spine [expr {[ursa::get kit.via1_size] + 2 * [ursa::get kit.via1_enclosure_end]}]
    set pitch [expr {$width + $space}]
    set count [expr {int(floor(($y1 - $y0 + $space) / $pitch))}]
    if {$count < 2} {
        error "bsrep: no room for a finger capacitor between $y0 and $y1"
    }
    set left [expr {$x0 - $spine / 2.0}]
    set right [expr {$x1 + $spine / 2.0}]
    set top [expr {$y0 + $count * $pitch - $space}]
    ursa::rect metal2 $left $y0 [expr {$x0 + $spine / 2.0}] $top
    ursa::rect metal2 [expr {$x1 - $spine / 2.0}] $y0 $right $top
    for {set k 0} {$k < $count} {incr k} {
        set y [expr {$y0 + $k * $pitch}]
        if {$k % 2 == 0} {
            ursa::rect metal2 $left $y [expr {$x1 - $spine / 2.0 - $space}] [expr {$y + $width}]
        } else {
            ursa::rect metal2 [expr {$x0 + $spine / 2.0 + $space}] $y $right [expr {$y + $width}]
        }
    }
    foreach {x net track} [list $x0 $plate $plate_track $x1 $coupled $coupled_track] {
        set y [ursa::track $track]
        ursa::rect metal1 [expr {$x - $spine / 2.0}] [expr {$y - $via / 2.0}] [expr {$x + $spine / 2.0}] [expr {$y + $via / 2.0}]
        ursa::rect via1 [expr {$x - $via / 2.0}] [expr {$y - $via / 2.0}] [expr {$x + $via / 2.0}] [expr {$y + $via / 2.0}]
        ursa::touch $net $track $x
    }
}

# Vertical met1 step joining two tracks of one net at x
proc bsrep::step {net from to x} {
    set wire [expr {[ursa::get met1.wire_width] / 2.0}]
    ursa::touch $net $from $x
    ursa::touch $net $to $x
    set y0 [ursa::track [expr {min($from, $to)}]]
    set y1 [ursa::track [expr {max($from, $to)}]]
    ursa::rect metal1 [expr {$x - $wire}] $y0 [expr {$x + $wire}] $y1
}

# DRAWING
# From left to right: input inverter, the VA island with CB2, MND and MNC, the output
# inverter, the VBP island with MPC and MPD, and a second VA island with CB1. This keeps VBN,
# G and VBP, the nodes that carry the boost, short. Well taps stand at the left end, after
# the input inverter and before the output inverter. Optional size keys split the input
# inverter into groups with taps between them (input_group), add a substrate tap left of MND
# (substrate_tap) and lay met2 finger capacitors over the VA islands (comb, comb_cb1).
# met1 tracks: 1 VA, 2 VBN or VBP (over the island that couples them to VA), 3 X, 4 gate
# contacts, 5 G, 6 A. Track 0, beside the VGND rail, stays empty.
proc bsrep::draw {name sizes} {
    ursa::begin $name
    # The cell's own taps tie its wells to the rails, so it has no well ports.
    ursa::ports {{A signal input} {VGND ground bidirectional} {VPWR power bidirectional} {X signal output}}
    set b [bsrep::bands]
    set diff_space [ursa::get kit.diff_space]
    set to_well [ursa::get kit.ndiff_to_nwell]
    set enclose [ursa::get kit.nwell_enclose_pdiff]
    set nwell_space [ursa::get kit.nwell_space]
    set keepout [ursa::get keepout.diff_side]
    set tap_width [expr {[ursa::get tap.sites] * [ursa::get site.width]}]
    set group [dict get $sizes group]
    set holes {}

    # left tap and input inverter
    set holes [concat $holes [ursa::well_taps [expr {$tap_width / 2.0}]]]
    set x [expr {$tap_width + $keepout}]
    set parts [bsrep::split [dict get $sizes MNI] [dict get $sizes MPI] \
        [expr {[dict exists $sizes input_group] ? [dict get $sizes input_group] : 0}]]
    set index 0
    foreach part $parts {
        if {$index > 0} {
            set holes [concat $holes [ursa::well_taps [expr {$x + $tap_width / 2.0}]]]
            set x [expr {$x + $tap_width + $keepout}]
        }
        set input [bsrep::inverter $x $part VA 1]
        ursa::connect A 4 [dict get $input pc]
        if {$index == 0} {
            set a_pin_x [dict get $input pc]
            bsrep::step A 4 6 $a_pin_x
        }
        set x [expr {[dict get $input x1] + $keepout}]
        incr index
    }
    set tap_x [expr {$x + $tap_width / 2.0}]
    set holes [concat $holes [ursa::well_taps $tap_x]]
    set x [expr {$x + $tap_width}]

    # VA island with CB2, clear of the tap's n-well
    set tap_well [expr {$tap_x + $::ursa::contact / 2.0 + 0.005 + [ursa::get kit.nwell_enclose_pdiff]}]
    set x [expr {max($x + $to_well, $tap_well + $nwell_space)}]
    set first [bsrep::island $x [list [list [dict get $sizes CB2] VBN 2]] VA 1 $group]
    set first [bsrep::island_end $first [dict get $first next] VA 1]

    # MND (G | VBN) and MNC (VBN | VGND)
    lassign [dict get $sizes MND] wnd lnd mnd_count
    lassign [dict get $sizes MNC] wnc lnc mnc_count
    set x [expr {[dict get $first x1] + $to_well}]
    if {[dict exists $sizes substrate_tap] && [dict get $sizes substrate_tap]} {
        lappend holes [bsrep::substrate_tap [expr {$x + $tap_width / 2.0}]]
        set x [expr {$x + $tap_width + $keepout}]
    }
    set mnd [bsrep::strip nfetlvt $x [expr {[dict get $b ntop] - $wnd}] $wnd $lnd $mnd_count {G 5} {VBN 2} A 6]
    set x [expr {[dict get $mnd x1] + $diff_space}]
    set mnc [bsrep::strip nfetlvt $x [expr {[dict get $b ntop] - $wnc}] $wnc $lnc $mnc_count {VBN 2} {VGND rail} G 5]

    # middle tap and output inverter, in the VPWR well between the islands
    set cut_left [expr {[dict get $first x1] + $nwell_space}]
    set x [expr {max([dict get $mnc x1] + $keepout, $cut_left)}]
    set holes [concat $holes [ursa::well_taps [expr {$x + $tap_width / 2.0}]]]
    set x [expr {$x + $tap_width + $keepout}]
    set output [bsrep::inverter $x [dict create n [dict get $sizes MNO] p [dict get $sizes MPO]] X 3]
    ursa::connect G 4 [dict get $output pc]
    bsrep::step G 4 5 [dict get $output pc]

    # the X pin sits a column left of the output stripes, clear of the gate contact's pad
    set x_pin [expr {[lindex [dict get [dict get $output nrow] sd] 0] - [ursa::get met2.pitch]}]
    ursa::touch X 3 $x_pin

    # VBP island: MPC (VPWR | VBP) and MPD (G | VBP)
    set x [expr {max([dict get $output x1] + $to_well, [dict get $output p_x1] + $enclose + $nwell_space)}]
    set second [bsrep::island $x {} VBP 2 $group]
    lassign [dict get $sizes MPC] wpc lpc mpc_count
    lassign [dict get $sizes MPD] wpd lpd mpd_count
    set ptop [dict get $b island_ptop]
    set x [dict get $second next]
    set mpc [bsrep::strip pfetlvt $x [expr {$ptop - $wpc}] $wpc $lpc $mpc_count {VPWR rail} {VBP 2} G 5]
    set x [expr {[dict get $mpc x1] + $diff_space}]
    set mpd [bsrep::strip pfetlvt $x [expr {$ptop - $wpd}] $wpd $lpd $mpd_count {G 5} {VBP 2} A 6]
    set second [bsrep::island_end $second [expr {[dict get $mpd x1] + $diff_space}] VBP 2]

    # second VA island with CB1
    set x [expr {[dict get $second x1] + $nwell_space}]
    set third [bsrep::island $x [list [list [dict get $sizes CB1] VBP 2]] VA 1 $group]
    set third [bsrep::island_end $third [dict get $third next] VA 1]

    # finger capacitors over the two VA islands, from the first tap to the last gate
    if {[dict exists $sizes comb]} {
        set ranges [list [dict get $sizes comb] [dict get $sizes comb]]
        if {[dict exists $sizes comb_cb1]} {
            lset ranges 1 [dict get $sizes comb_cb1]
        }
        foreach island [list $first $third] coupled {VBN VBP} caps [list [dict get $sizes CB2] [dict get $sizes CB1]] range $ranges {
            lassign $range comb_y0 comb_y1
            set tap_x [expr {([lindex [dict get $island taps] 0 0] + [lindex [dict get $island taps] 0 1]) / 2.0}]
            # the coupled spine lands on the last gate's contact, clear of the closing tap's VA pad
            set end [expr {$::ursa::contact_diff_end + $::ursa::contact + $::ursa::contact_gate}]
            set last_x [expr {[lindex [dict get $island taps] end 0] - [ursa::get kit.diff_space] - $end - [lindex $caps 1] / 2.0}]
            bsrep::comb $tap_x $last_x $comb_y0 $comb_y1 VA 1 $coupled 2
        }
    }

    # frame
    set islands [list $first $second $third]
    ursa::frame [expr {int(ceil(([dict get $third x1] + $nwell_space) / [ursa::get site.width] - 1e-9))}]
    set cuts [list [list [expr {[dict get $first x0] - $nwell_space}] $cut_left] \
        [list [expr {[dict get $second x0] - $nwell_space}] [ursa::width]]]
    ursa::rails
    ursa::nwell $cuts
    foreach island $islands {
        ursa::rect nwell [dict get $island x0] [dict get $b island_bottom] [dict get $island x1] [dict get $b island_top]
    }

    # p implant over each island but its taps
    set y0 [dict get $b island_bottom]
    set y1 [ursa::get implant.boundary]
    foreach island $islands {
        set edges [list [dict get $island x0]]
        foreach tap [dict get $island taps] {
            lassign $tap tx0 tx1
            lappend edges [expr {$tx0 - $diff_space / 2.0}] [expr {$tx1 + $diff_space / 2.0}]
        }
        lappend edges [dict get $island x1]
        foreach {left right} [lrange $edges 2 end-2] {
            lappend holes [list $left $y0 $right $y1 PSDM]
        }
    }
    ursa::implants $holes
    ursa::lvtn
    ursa::marker
    ursa::route
    ursa::pin A 4 $a_pin_x input
    ursa::pin X 3 $x_pin output
    ursa::finish build/gds build/lef
    bsrep::wells build/gds/${name}_wells.spice $name [list VA $first VBP $second VA $third]
    return [ursa::width]
}

# ISLAND JUNCTIONS
# Magic extracts n-well with an area capacitance only, so the benches add each island's
# sidewall from the kit's n-well junction model. The area part is already in the extraction
# and is left out here; a small area keeps the model's area-scaled series resistance finite.
proc bsrep::wells {path cell islands} {
    set b [bsrep::bands]
    set height [expr {[dict get $b island_top] - [dict get $b island_bottom]}]
    set perimeter [dict create VA 0.0 VBP 0.0]
    set area [dict create VA 0.0 VBP 0.0]
    foreach {net island} $islands {
        set width [expr {[dict get $island x1] - [dict get $island x0]}]
        dict set perimeter $net [expr {[dict get $perimeter $net] + 2.0 * ($width + $height)}]
        dict set area $net [expr {[dict get $area $net] + $width * $height}]
    }
    set handle [open $path w]
    global env
    set generator [expr {[info exists env(GENERATOR)] ? $env(GENERATOR) : "layout/bsrep.tcl"}]
    puts $handle "* n-well island sidewalls of $cell. Generated by $generator. Do not edit."
    puts $handle "* drawn area: VA [format %.3f [dict get $area VA]] um2, VBP [format %.3f [dict get $area VBP]] um2"
    puts $handle ".subckt ${cell}_wells VGND VA VBP"
    foreach net {VA VBP} {
        puts $handle "Xsidewall_[string tolower $net] VGND $net sky130_fd_pr__model__parasitic__diode_pd2nw area=0.001 perim=[format %.3f [dict get $perimeter $net]]"
    }
    puts $handle ".ends"
    close $handle
}
