source layout/ursa.tcl
ursa::init build/template/rules.tcl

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
    set nbottom [expr {max([ursa::get lvtn.bottom] + $lvtn_margin, $rail + [ursa::get kit.li1_space] + 2 * $::ursa::li_end - $::ursa::contact_diff)}]
    set ntop [expr {$gate_row - $::ursa::contact / 2.0 - $::ursa::poly_contact_diff}]
    set pbottom [expr {max([ursa::get nwell.bottom] + $enclose, [ursa::get implant.boundary] + [ursa::get kit.implant_enclose_diff])}]
    set ptop [expr {min([ursa::get lvtn.top] - $lvtn_margin, [ursa::height] - $rail - [ursa::get kit.li1_space] - 2 * $::ursa::li_end + $::ursa::contact_diff)}]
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
    ursa::poly_contact $g $y y
    if {$connect ne ""} {
        lassign $connect net track
        ursa::connect $net $track $g
    }
    return $g
}

# INVERTER
# n fingers under p fingers, with one poly bar joining every gate at the gate row and a
# contact on the bar past the last stripe. The S/D stripes alternate rail and output.
proc bsrep::inverter {x0 spec out out_track} {
    set b [bsrep::bands]
    lassign [dict get $spec n] wn ln mn
    lassign [dict get $spec p] wp lp mp
    set ny0 [expr {[dict get $b ntop] - $wn}]
    set py0 [dict get $b pbottom]
    set nrow [ursa::fingers nfetlvt $x0 $ny0 $wn $ln $mn]
    set prow [ursa::fingers pfetlvt $x0 $py0 $wp $lp $mp]
    set row_y [dict get $b gate_row]
    set bar_lo [expr {$row_y - $::ursa::contact / 2.0 - $::ursa::poly_contact}]
    set bar_hi [expr {$row_y + $::ursa::contact / 2.0 + $::ursa::poly_contact}]
    set half [expr {$::ursa::contact / 2.0}]

    set last [lindex [dict get $nrow sd] end]
    set pcx [expr {$last + $half + [ursa::get kit.li1_space] + $half + $::ursa::li_end}]
    set first [expr {[lindex [dict get $nrow gate] 0] - $ln / 2.0}]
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
            ursa::rect li [expr {$x - $half}] [lindex [dict get $nrow li] 0] [expr {$x + $half}] [lindex [dict get $prow li] 1]
        }
        incr index
    }
    set right [expr {max([dict get $nrow x1], $pcx + $half + $::ursa::li_end)}]
    return [dict create x1 $right pc $pcx nrow $nrow prow $prow p_x1 [dict get $prow x1]]
}

# ISLAND CAPACITOR
# A pfet capacitor in an n-well island tied to its S/D: a well tap at the island's left end,
# then the fingers. Each gate is contacted above the island and dropped in li over its own
# channel to gate_track. Returns the island's extent so far and the row.
proc bsrep::island_capacitor {x0 spec gate_net gate_track plate_net plate_track} {
    set b [bsrep::bands]
    lassign $spec w l m
    set enclose [ursa::get kit.nwell_enclose_pdiff]
    set half [expr {$::ursa::contact / 2.0}]
    set ptop [dict get $b island_ptop]
    set y0 [expr {$ptop - $w}]
    if {$y0 < [dict get $b island_pbottom] - 1e-6} {
        error "bsrep: capacitor width $w does not fit the island band"
    }

    set tap_x [expr {$x0 + $enclose + $half + 0.005}]
    set cy [expr {($y0 + $ptop) / 2.0}]
    ursa::tap_column nsd nsc $tap_x [expr {$cy - $half - $::ursa::tap_contact_end}] [expr {$cy + $half + $::ursa::tap_contact_end}]
    set track_y [ursa::track $plate_track]
    ursa::rect li [expr {$tap_x - $half}] [expr {min($cy - $half - $::ursa::li_end, $track_y - $half)}] \
        [expr {$tap_x + $half}] [expr {max($cy + $half + $::ursa::li_end, $track_y + $half)}]
    ursa::connect $plate_net $plate_track $tap_x

    set start [expr {$tap_x + $half + 0.005 + [ursa::get kit.diff_space]}]
    set row [ursa::fingers pfetlvt $start $y0 $w $l $m]
    set row_y [dict get $b gate_row]
    for {set index 0} {$index < $m} {incr index} {
        set g [bsrep::gate_up $row $index $row_y]
        set ty [ursa::track $gate_track]
        ursa::rect li [expr {$g - $half}] [expr {$ty - $half}] [expr {$g + $half}] $row_y
        ursa::connect $gate_net $gate_track $g
    }
    foreach x [dict get $row sd] {
        ursa::connect $plate_net $plate_track $x
    }
    return [dict create x0 $x0 x1 [dict get $row x1] row $row tap_x1 [expr {$tap_x + $half + 0.005}]]
}

# DRAWING
proc bsrep::draw {name sizes} {
    ursa::begin $name
    set own_taps [dict get $sizes taps]
    # A cell with its own taps ties its wells to the rails, so it has no well ports.
    if {$own_taps} {
        ursa::ports {{A signal input} {VGND ground bidirectional} {VPWR power bidirectional} {X signal output}}
    } else {
        ursa::ports {{A signal input} {VGND ground bidirectional} {VNB ground bidirectional} {VPB power bidirectional} {VPWR power bidirectional} {X signal output}}
    }
    set b [bsrep::bands]
    set diff_space [ursa::get kit.diff_space]
    set to_well [ursa::get kit.ndiff_to_nwell]
    set enclose [ursa::get kit.nwell_enclose_pdiff]
    set nwell_space [ursa::get kit.nwell_space]
    set half [expr {$::ursa::contact / 2.0}]
    set row_y [dict get $b gate_row]
    set g_row [ursa::track 5]
    set tap_width [expr {[ursa::get tap.sites] * [ursa::get site.width]}]
    set holes {}

    set x [ursa::get keepout.diff_side]
    if {$own_taps} {
        set holes [concat $holes [ursa::well_taps [expr {$tap_width / 2.0}]]]
        set x [expr {$tap_width + [ursa::get keepout.diff_side]}]
    }

    # input inverter
    set input [bsrep::inverter $x [dict create n [dict get $sizes MNI] p [dict get $sizes MPI]] VA 1]
    set a_pin_x [dict get $input pc]
    ursa::connect A 4 $a_pin_x

    # VA island with CB2
    set x [expr {max([dict get $input x1] + $to_well, [dict get $input p_x1] + $enclose + $nwell_space)}]
    set va [bsrep::island_capacitor $x [dict get $sizes CB2] VBN 0 VA 1]
    set va_x1 [expr {[dict get $va x1] + $enclose}]

    # VBP island: CB1, then VPWR | MPC (G) | VBP | MPD (A) | G
    set x [expr {$va_x1 + $nwell_space}]
    set vbp [bsrep::island_capacitor $x [dict get $sizes CB1] VA 1 VBP 2]
    lassign [dict get $sizes MPC] wpc lpc
    lassign [dict get $sizes MPD] wpd lpd
    set ptop [dict get $b island_ptop]
    set x [expr {[dict get $vbp x1] + $diff_space}]
    set mpc [ursa::fingers pfetlvt $x [expr {$ptop - $wpc}] $wpc $lpc 1]
    set mpd [ursa::fingers pfetlvt [expr {[lindex [dict get $mpc sd] 1] - $half - $::ursa::contact_gate}] [expr {$ptop - $wpd}] $wpd $lpd 1]
    if {abs($wpc - $wpd) > 1e-6} {
        error "bsrep: MPC and MPD share a diffusion and need one width"
    }
    bsrep::gate_up $mpc 0 $g_row {G 5}
    bsrep::gate_up $mpd 0 $row_y {A 4}
    bsrep::stretch $mpc 0 [ursa::height]
    ursa::connect VBP 2 [lindex [dict get $mpc sd] 1]
    bsrep::stretch $mpd 1 $g_row
    ursa::connect G 5 [lindex [dict get $mpd sd] 1]
    set vbp_x1 [expr {[dict get $mpd x1] + $enclose}]

    # G | MND (A) | VBN | MNC (G) | VGND
    lassign [dict get $sizes MND] wnd lnd
    lassign [dict get $sizes MNC] wnc lnc
    if {abs($wnd - $wnc) > 1e-6} {
        error "bsrep: MND and MNC share a diffusion and need one width"
    }
    set x [expr {$vbp_x1 + $to_well}]
    set ny0 [expr {[dict get $b ntop] - $wnd}]
    set mnd [ursa::fingers nfetlvt $x $ny0 $wnd $lnd 1]
    set mnc [ursa::fingers nfetlvt [expr {[lindex [dict get $mnd sd] 1] - $half - $::ursa::contact_gate}] $ny0 $wnc $lnc 1]
    bsrep::gate_up $mnd 0 $row_y {A 4}
    bsrep::gate_up $mnc 0 $g_row {G 5}
    bsrep::stretch $mnd 0 $g_row
    ursa::connect G 5 [lindex [dict get $mnd sd] 0]
    ursa::connect VBN 0 [lindex [dict get $mnd sd] 1]
    bsrep::stretch $mnc 1 0

    # output inverter, clear of the islands' wells; G steps down to the gate row before it
    set cut [list [expr {[dict get $va x0] - $nwell_space}] [expr {$vbp_x1 + $nwell_space}]]
    set x [expr {max([dict get $mnc x1] + $diff_space, [lindex $cut 1] + $enclose)}]
    set output [bsrep::inverter $x [dict create n [dict get $sizes MNO] p [dict get $sizes MPO]] X 3]
    set step_x [expr {$x - 0.25}]
    ursa::touch G 5 $step_x
    set wire [expr {[ursa::get met1.wire_width] / 2.0}]
    ursa::rect metal1 [expr {$step_x - $wire}] [ursa::track 4] [expr {$step_x + $wire}] [ursa::track 5]
    ursa::touch G 4 $step_x
    ursa::connect G 4 [dict get $output pc]

    # frame
    set right [dict get $output x1]
    if {$own_taps} {
        set right [expr {$right + [ursa::get keepout.diff_side] + $tap_width}]
        set sites [expr {int(ceil($right / [ursa::get site.width] - 1e-9))}]
        ursa::frame $sites
        set holes [concat $holes [ursa::well_taps [expr {[ursa::width] - $tap_width / 2.0}]]]
    } else {
        ursa::frame [ursa::sites_for $right]
    }
    ursa::rails
    ursa::nwell [list $cut]
    foreach island [list [list [dict get $va x0] $va_x1] [list [dict get $vbp x0] $vbp_x1]] {
        lassign $island ix0 ix1
        ursa::rect nwell $ix0 [dict get $b island_bottom] $ix1 [dict get $b island_top]
    }
    if {!$own_taps} {
        ursa::well_labels [expr {[ursa::width] - 0.4}] [dict get $input pc]
    }
    set hole_y0 [dict get $b island_bottom]
    foreach island [list [list $va $va_x1] [list $vbp $vbp_x1]] {
        lassign $island parts ix1
        set split [expr {([dict get $parts tap_x1] + [lindex [dict get [dict get $parts row] sd] 0] - $half - $::ursa::contact_diff_end) / 2.0}]
        lappend holes [list $split $hole_y0 $ix1 [ursa::get implant.boundary] PSDM]
    }
    ursa::implants $holes
    ursa::lvtn
    ursa::marker
    ursa::route
    ursa::pin A 4 $a_pin_x input
    ursa::pin X 3 [lindex [dict get [dict get $output nrow] sd] 1] output
    ursa::finish build/gds build/lef
    return [ursa::width]
}

# SIZES
# W, L and fingers of each device, as in the schematic
set sizes [dict create taps 1 \
    MNI {1.3 0.35 3} MPI {0.5 0.35 1} \
    CB2 {0.64 2.0 4} CB1 {0.64 2.0 4} \
    MPC {0.5 0.5} MPD {0.5 0.5} \
    MND {1.3 0.5} MNC {1.3 0.5} \
    MNO {1.3 0.35 4} MPO {0.5 0.35 1}]
puts "bsrep_1 width [bsrep::draw bsrep_1 $sizes]"
