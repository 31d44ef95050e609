# SOURCE STUB TO A RAIL
# The column's li1 runs from its strip to an mcon held off the rail centre,
# and a met1 tab on the rail encloses that mcon.
proc layout::source_stub {column rail} {
    lassign $column x1 x2
    set height [rules::get row_height]
    set bottom [rules::get rail_contact_bottom]
    set top [rules::get rail_contact_top]
    set tab [rules::get rail_tab_top]
    set side [rules::get met1_contact_end]

    if {$rail eq "VGND"} {
        layout::paint locali $x1 $bottom $x2 [rules::get ndiff_bottom]
        layout::paint metal1 [expr {$x1 - $side}] 0 [expr {$x2 + $side}] $tab
        layout::paint viali $x1 $bottom $x2 $top
    } else {
        layout::paint locali $x1 [rules::get pdiff_top] $x2 [expr {$height - $bottom}]
        layout::paint metal1 [expr {$x1 - $side}] [expr {$height - $tab}] [expr {$x2 + $side}] $height
        layout::paint viali $x1 [expr {$height - $top}] $x2 [expr {$height - $bottom}]
    }
}

# GATE CONTACT
# The licon sits in the contact band at licon_x. Poly encloses it by 0.08
# along y wherever it cannot do so along x.
proc layout::gate_contact {licon_x poly_x1 poly_x2 li_x1 li_x2} {
    set size [rules::get contact_size]
    set bottom [rules::get gate_licon_bottom]
    set top [rules::get gate_licon_top]
    set end [rules::get poly_contact_end]

    set poly_y [rules::get poly_contact_side]
    if {$licon_x - $poly_x1 < $end - 1e-6 || $poly_x2 - $licon_x - $size < $end - 1e-6} {
        set poly_y $end
    }

    layout::paint poly $poly_x1 [expr {$bottom - $poly_y}] $poly_x2 [expr {$top + $poly_y}]
    layout::paint locali $li_x1 $bottom $li_x2 $top
    layout::paint polycont $licon_x $bottom [expr {$licon_x + $size}] $top
}

# MCON WITH ITS MET1
proc layout::mcon {x y} {
    set size [rules::get contact_size]
    set end [rules::get met1_contact_end]
    set side [rules::get met1_contact_side]
    layout::paint metal1 [expr {$x - $end}] [expr {$y - $side}] \
        [expr {$x + $size + $end}] [expr {$y + $size + $side}]
    layout::paint viali $x $y [expr {$x + $size}] [expr {$y + $size}]
}

# C-ELEMENT STATE NET
# The state node's NMOS and PMOS strips are filled across to a strap that
# crosses the band over the keeper gate, where no strips lie, and a run along
# the top of the NMOS row takes it to a riser under the output inverter's pad.
proc layout::state_net {net n_span p_span crossing riser} {
    set overhang [rules::get li_overhang]
    set n_bottom [expr {[rules::get ndiff_bottom] - $overhang}]
    set n_top [expr {[rules::get ndiff_top] + $overhang}]
    set p_bottom [expr {[rules::get pdiff_bottom] - $overhang}]
    set p_top [expr {[rules::get pdiff_top] + $overhang}]
    set run_bottom [expr {$n_top - [rules::get contact_size]}]
    lassign $crossing crossing_left crossing_right
    lassign $riser riser_left riser_right

    layout::paint locali [lindex $n_span 0] $n_bottom [lindex $n_span 1] $n_top
    layout::paint locali [lindex $p_span 0] $p_bottom [lindex $p_span 1] $p_top
    layout::paint locali $crossing_left $n_bottom $crossing_right $p_top
    layout::paint locali [expr {min($crossing_left, $riser_left)}] $run_bottom \
        [expr {max($crossing_right, $riser_right)}] $n_top
    layout::paint locali $riser_left $run_bottom $riser_right [rules::get gate_licon_top]
    layout::net_label $net locali $crossing_left $run_bottom $crossing_right $n_top
}

# VIA1
# Centred on (x, y). Magic draws the cut with a 0.055 border, so the via1
# area is the cut grown by that border, and each metal gets its own pad.
proc layout::via1 {x y} {
    set half [expr {[rules::get via1_size] / 2.0}]
    set end [expr {$half + [rules::get via1_end]}]
    set side [expr {$half + [rules::get via1_side]}]
    set border [expr {$half + 0.055}]
    foreach layer {metal1 metal2} {
        layout::paint $layer [expr {$x - $end}] [expr {$y - $side}] [expr {$x + $end}] [expr {$y + $side}]
    }
    layout::paint via1 [expr {$x - $border}] [expr {$y - $border}] [expr {$x + $border}] [expr {$y + $border}]
}

# MET2 SPAN
# A horizontal span on one of the cell's met2 tracks, with a via1 at each x
# in vias. The span carries an inner net only and keeps met2_margin inside
# both side edges.
proc layout::met2_span {net track vias} {
    variable width
    if {[lsearch -exact -real [rules::get met2_tracks] $track] < 0} {
        error "met2 span of $net: $track is not a met2 track"
    }
    set vias [lsort -real $vias]
    set half [expr {[rules::get via1_size] / 2.0}]
    set end [expr {$half + [rules::get via1_end]}]
    set side [expr {$half + [rules::get via1_side]}]
    set x1 [expr {[lindex $vias 0] - $end}]
    set x2 [expr {[lindex $vias end] + $end}]
    set margin [rules::get met2_margin]
    if {$x1 < $margin - 1e-6 || $x2 > $width - $margin + 1e-6} {
        error "met2 span of $net from $x1 to $x2 lies within $margin of a side edge"
    }

    layout::paint metal2 $x1 [expr {$track - $side}] $x2 [expr {$track + $side}]
    foreach x $vias {
        layout::via1 $x $track
    }
    layout::net_label $net metal2 $x1 [expr {$track - $side}] $x2 [expr {$track + $side}]
}
