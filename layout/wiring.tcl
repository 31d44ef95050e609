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

    set poly_y [expr {([rules::get gate_poly_height] - $size) / 2.0}]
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
