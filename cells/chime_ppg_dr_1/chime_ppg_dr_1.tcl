set pitch [rules::get contact_pitch]
set break [expr {2 * [rules::get diff_margin]}]
set inset [expr {($pitch - [rules::get contact_size]) / 2.0}]
set n_bottom [expr {[rules::get ndiff_bottom] - [rules::get li_overhang]}]
set n_top [expr {[rules::get ndiff_top] + [rules::get li_overhang]}]
set p_bottom [expr {[rules::get pdiff_bottom] - [rules::get li_overhang]}]
set p_top [expr {[rules::get pdiff_top] + [rules::get li_overhang]}]
set pad_bottom [rules::get gate_licon_bottom]
set pad_top [rules::get gate_licon_top]

# The A0 chain starts 0.36 um past a plain break, so that the A0 pad reaches a
# pin access point clear of the n2 and y0_n contacts on either side. B0F is
# moved 0.18 um off A1F, so that the A1F pad can sit clear of the y0_n riser.
set a0_shift 0.36
set b0f_opening 0.18

layout::begin chime_ppg_dr_1 16

# DEVICES
lassign [layout::device_pair [rules::get diff_margin]] i0_n i0_p
set x [expr {[dict get $i0_n right] + $break + $a0_shift}]
lassign [layout::device_pair $x] a0_n a0_p
lassign [layout::device_pair [expr {[dict get $a0_n right] - $pitch}]] a1f_n a1f_p
lassign [layout::device_pair [expr {[dict get $a1f_n right] - $pitch + $b0f_opening}]] b0f_n b0f_p
lassign [layout::device_pair [expr {[dict get $b0f_n right] + $break}]] b0_n b0_p
lassign [layout::device_pair [expr {[dict get $b0_n right] - $pitch}]] b1f_n b1f_p
lassign [layout::device_pair [expr {[dict get $b1f_n right] + $break}]] b1_n b1_p
lassign [layout::device_pair [expr {[dict get $b1_n right] - $pitch}]] a1_n a1_p
lassign [layout::device_pair [expr {[dict get $a1_n right] + $break}]] i1_n i1_p

layout::flatten
layout::frame

# COLUMNS AND GATES
set y0_column [dict get $i0_n source]
set i0_rails [dict get $i0_n drain]
set n2_left [dict get $a0_n source]
set a0_right [dict get $a0_n drain]
set n3_column [list [lindex [dict get $a1f_n drain] 0] [lindex [dict get $b0f_n source] 1]]
set b0f_right [dict get $b0f_n drain]
set b0_left [dict get $b0_n source]
set n2_right [dict get $b0_n drain]
set b1f_right [dict get $b1f_n drain]
set b1_left [dict get $b1_n source]
set a1_left [dict get $a1_n source]
set y1_n_column [dict get $a1_n drain]
set i1_rails [dict get $i1_n source]
set y1_column [dict get $i1_n drain]

foreach device [list $i0_n $a0_n $a1f_n $b0f_n $b0_n $b1f_n $b1_n $a1_n $i1_n] {
    layout::gate_strap [dict get $device gate]
}

# SHARED CONTACT ACROSS THE OPENING
# The A1F drain and B0F source contacts lie 0.01 um apart, so they are painted
# as one contact. On the PMOS side the contact drops to the bottom of the
# diffusion, which leaves room above it for the p2 run along the top.
lassign $n3_column x1 x2
set contact_bottom [expr {[rules::get ndiff_bottom] + $inset}]
set contact_top [expr {[rules::get ndiff_top] - $inset}]
layout::paint ndiffc $x1 $contact_bottom $x2 $contact_top
layout::paint locali $x1 $n_bottom $x2 $contact_bottom
layout::paint locali $x1 $contact_top $x2 $n_top

set contact_bottom [expr {[rules::get pdiff_bottom] + $inset}]
set contact_top [expr {$contact_bottom + [rules::get contact_size]}]
layout::paint locali $x1 $p_bottom $x2 $contact_bottom
layout::box $x1 $contact_bottom $x2 $p_top
erase pdiffc
erase locali
layout::paint pdiff $x1 $contact_bottom $x2 [rules::get pdiff_top]
layout::paint pdiffc $x1 $contact_bottom $x2 $contact_top
layout::paint locali $x1 $contact_top $x2 [expr {$contact_top + [rules::get li_contact_end]}]

# RAIL STUBS
foreach column [list $i0_rails $b0f_right $b0_left $b1f_right $b1_left $i1_rails] {
    layout::source_stub $column VGND
}
foreach column [list $i0_rails $n2_left $b0_left $a1_left $i1_rails] {
    layout::source_stub $column VPWR
}

# OUTPUTS
# Y0 and Y1 cross the band on their own columns. Y1's strip is widened to
# reach the pin access column at x = 7.13.
lassign $y0_column x1 x2
layout::paint locali $x1 $n_top $x2 $p_bottom
lassign $y1_column x1 x2
layout::paint locali $x1 $n_top [expr {$x2 + 0.04}] $p_bottom
layout::paint locali $x2 $n_bottom [expr {$x2 + 0.04}] $p_top

# INVERTER AND INPUT PADS
layout::gate_contact 0.615 0.565 0.835 0.535 0.865
layout::gate_contact 1.575 1.525 1.795 1.495 1.825
layout::gate_contact 2.415 2.365 2.635 2.335 2.665
layout::gate_contact 5.695 5.645 5.915 5.615 5.945
layout::gate_contact 6.515 6.465 6.735 6.435 6.765

# B0 AND B1 BRIDGES
# Each pair of gates of one input faces across a break, so a poly bar in the
# band joins them and carries the single pad.
layout::gate_contact 3.365 [lindex [dict get $b0f_n gate] 0] [lindex [dict get $b0_n gate] 1] 3.285 3.615
layout::gate_contact 5.185 [lindex [dict get $b1f_n gate] 0] [lindex [dict get $b1_n gate] 1] 5.105 5.435

# N2
# The left n2 contact is reached through a run along the top of the NMOS row
# into the break, keeping its mcon clear of the A0 pad's access point.
lassign $n2_left x1 x2
layout::paint locali 0.975 0.465 $x1 $n_top
layout::mcon 0.975 0.465
layout::mcon [lindex $n2_right 0] 0.465
layout::paint metal1 0.915 0.435 [expr {[lindex $n2_right 1] + 0.06}] 0.575

# Y0_N
lassign $a0_right x1 x2
layout::paint locali $x1 $n_top $x2 $pad_top
layout::net_label y0_n locali $x1 $n_top $x2 $pad_top
layout::mcon $x1 $pad_bottom
layout::mcon 0.615 $pad_bottom
lassign $n3_column x1 x2
layout::mcon $x1 1.235
layout::paint metal1 0.63 0.815 0.77 1.325
layout::paint metal1 [expr {[lindex $a0_right 0] + 0.015}] 0.815 [expr {[lindex $a0_right 1] - 0.015}] 1.325
layout::paint metal1 0.63 1.185 [expr {$x1 + 0.23}] 1.325

# P2
# The p2 contacts on either side of the y0_n column are joined along the top
# of the PMOS row, and the right one reaches the B1F drain on met1.
lassign $a0_right x1 x2
lassign $b0f_right x3 x4
layout::paint locali $x1 $p_top $x2 1.905
layout::paint locali $x3 $p_top $x4 1.905
layout::paint locali $x1 1.735 $x4 1.905
layout::mcon $x3 1.435
layout::mcon [lindex $b1f_right 0] 1.435
layout::paint metal1 [expr {$x3 - 0.06}] 1.465 [expr {[lindex $b1f_right 1] + 0.06}] 1.605

# Y1_N
lassign $y1_n_column x1 x2
layout::paint locali $x2 $n_bottom [expr {$x2 + 0.18}] $n_top
layout::paint locali [expr {$x2 + 0.01}] $n_top [expr {$x2 + 0.18}] $p_bottom
layout::paint locali $x2 $p_bottom [expr {$x2 + 0.18}] $p_top
layout::paint locali [expr {$x2 + 0.01}] $pad_bottom 6.765 $pad_top
layout::net_label y1_n locali [expr {$x2 + 0.01}] $n_top [expr {$x2 + 0.18}] $p_bottom
layout::mcon [lindex $b1_left 0] 1.235
layout::mcon $x1 1.235
layout::paint metal1 [expr {[lindex $b1_left 0] - 0.06}] 1.185 [expr {$x2 + 0.06}] 1.325

# A1
# The A1F pad runs along the band on met1 over the two bridges, drops to the
# NMOS level past the n2 contact and rises to the NAND's A1 pad. Over the B0
# pad the run steps up by 0.245 um, which keeps the B0 access point clear.
layout::mcon 2.455 $pad_bottom
layout::mcon 5.695 $pad_bottom
layout::paint metal1 2.395 0.86 3.165 1.0
layout::paint metal1 3.025 0.86 3.165 1.245
layout::paint metal1 3.025 1.105 3.875 1.245
layout::paint metal1 3.735 0.86 3.875 1.245
layout::paint metal1 3.735 0.86 4.565 1.0
layout::paint metal1 4.425 0.435 4.565 1.0
layout::paint metal1 4.425 0.435 5.85 0.575
layout::paint metal1 5.71 0.435 5.85 1.045

# PINS
layout::pin A1 locali 2.335 $pad_bottom 2.665 $pad_top input signal
layout::pin A0 locali 1.495 $pad_bottom 1.825 $pad_top input signal
layout::pin B1 locali 5.105 $pad_bottom 5.435 $pad_top input signal
layout::pin B0 locali 3.285 $pad_bottom 3.615 $pad_top input signal
layout::pin Y1 locali [lindex $y1_column 0] $n_bottom [lindex $y1_column 1] $n_top output signal
layout::pin Y0 locali [lindex $y0_column 0] $n_bottom [lindex $y0_column 1] $n_top output signal
layout::power_pins
