set keeper_pmos_length 0.25
set nmos_width [rules::get nmos_width]
set pmos_width [rules::get pmos_width]
set gate_length [rules::get gate_length]
set margin [rules::get diff_margin]
set short_nmos [list $gate_length $nmos_width]
set narrow_pmos [list $gate_length 0.42]
set pitch [rules::get contact_pitch]
set inset [expr {($pitch - [rules::get contact_size]) / 2.0}]

# The rail column between the inverter and B is opened, so that the step from
# the inverter's wider PMOS to the stack lies 0.25 um past the inverter gate
# and 0.075 um short of B's.
set rail_opening 0.035
set n_top [expr {[rules::get ndiff_top] + [rules::get li_overhang]}]
set p_top [expr {[rules::get pdiff_top] + [rules::get li_overhang]}]

layout::begin chime_c2_1 9

# DEVICES
# The output inverter and the series stack share a chain in each row. The
# gated branch follows past a gap on the state node, and the keeper PMOS
# stands over its Y device.
set inverter_n [layout::device nfet $margin $gate_length $nmos_width]
set inverter_p [layout::device pfet $margin $gate_length $pmos_width]
set x [expr {[dict get $inverter_n right] - $pitch + $rail_opening}]
set stack_n [concat [list $inverter_n] [layout::chain nfet $x [list $short_nmos $short_nmos]]]
set stack_p [concat [list $inverter_p] [layout::chain pfet $x [list $narrow_pmos $narrow_pmos]]]
set branch_y [layout::device nfet 2.01 $gate_length $nmos_width]
set branch_a [layout::device nfet 2.72 $gate_length $nmos_width]
set branch_b [layout::device nfet 3.275 $gate_length $nmos_width]
set keeper [layout::device pfet 2.01 $keeper_pmos_length $nmos_width]

layout::flatten
layout::frame

lassign [layout::columns $stack_n] y_n ground_left nn state_n
lassign [layout::columns $stack_p] y_p power_left pp state_p
lassign [layout::gates $stack_n] gate_inverter gate_b gate_a
set stack_right [dict get [lindex $stack_n 2] right]
set gate_y [dict get $branch_y gate]
set ng_left [list [lindex [dict get $branch_y drain] 0] [lindex [dict get $branch_a source] 1]]
set ground_right [list [lindex [dict get $branch_a drain] 0] [lindex [dict get $branch_b source] 1]]
set ng_right [dict get $branch_b drain]

# WIDTH STEP
# The inverter's rail contact keeps to the stack's band, and its wider
# diffusion below stops at the step.
lassign $power_left x1 x2
set p_bottom [rules::get pdiff_bottom]
set narrow_bottom [dict get [lindex $stack_p 1] diff_bottom]
set step [expr {[lindex $gate_inverter 1] + 0.25}]
layout::box $x1 $p_bottom $step [expr {$narrow_bottom + $inset}]
erase pdiffc
layout::paint pdiff $x1 $p_bottom $step [expr {$narrow_bottom + $inset}]
layout::box $step $p_bottom [lindex $gate_b 0] $narrow_bottom
erase pdiff
set x2 [lindex [dict get [lindex $stack_p 1] source] 1]
layout::box $x1 [expr {$p_bottom - 0.02}] $x2 $narrow_bottom
erase locali
layout::paint locali $x1 [expr {$narrow_bottom - 0.02}] $x2 $p_top

# STATE GAP
# The gap makes room in the band for the state crossing and A's pad. The
# keeper keeps a contact of its own, being narrower, and its diffusion joins
# the stack's across the gap.
layout::paint ndiff $stack_right [rules::get ndiff_bottom] [dict get $branch_y left] [rules::get ndiff_top]
layout::paint pdiff $stack_right [dict get $keeper diff_bottom] [dict get $keeper left] [dict get $keeper diff_top]

# BRANCH CONTACTS
# The branch devices overlap by less than a contact, so each shared column is
# painted as one contact.
foreach column [list $ng_left $ground_right] {
    lassign $column x1 x2
    layout::paint ndiffc $x1 0.295 $x2 0.595
    layout::paint locali $x1 0.215 $x2 $n_top
}

# RAIL STUBS
layout::source_stub $ground_left VGND
layout::source_stub {3.295 3.465} VGND
layout::source_stub $power_left VPWR
layout::source_stub [dict get $keeper drain] VPWR

# GATE PADS
# The inverter's pad moves over the Y column, clear of B's pad. A's pad lies
# past the state crossing on a poly bar from the A gate, so that A passes
# under the crossing in poly.
foreach gate [list $gate_inverter $gate_b $gate_a $gate_y] {
    layout::gate_strap $gate
}
layout::gate_contact 0.30 0.25 0.52 0.22 0.55
layout::gate_contact 0.87 0.82 1.09 0.79 1.28
layout::gate_contact 1.87 1.82 2.09 1.79 2.27
layout::paint poly [lindex $gate_a 0] 0.845 1.82 1.015
layout::gate_contact 2.52 [lindex $gate_y 0] 2.74 2.44 2.77
layout::gate_contact 3.08 3.01 3.30 3.0 3.48
layout::gate_contact 3.73 3.565 3.95 3.65 3.98

# The Y pad's poly is filled up to the keeper's end cap. A keeper longer than
# 0.15 um otherwise leaves a notch under it narrower than the poly spacing.
layout::paint poly [lindex $gate_y 0] 1.095 2.74 [rules::get pdiff_bottom]

# STATE NET
layout::paint locali 1.45 0.505 1.62 1.655
layout::paint locali 1.45 0.505 [lindex [dict get $branch_y source] 1] $n_top
layout::paint locali [lindex $state_p 0] 1.655 [lindex [dict get $keeper source] 1] $p_top
layout::net_label state locali 1.45 0.845 1.62 1.015

# INVERTER GATE
layout::paint locali 0.22 0.845 0.55 1.065
layout::paint viali 0.38 0.875 0.55 1.045
layout::paint metal1 0.35 0.815 0.58 1.105
layout::paint metal1 0.565 0.815 0.705 1.325
layout::paint metal1 0.565 1.185 1.65 1.325
layout::paint viali 1.45 1.265 1.62 1.435
layout::paint metal1 1.42 1.205 1.65 1.495

# Y NET
# Y's strips are joined on met1 along the cell edge, clear of the inverter's
# pad, and Y reaches its pad on the first track.
layout::paint metal1 0.07 0.38 0.21 1.66
layout::mcon [lindex $y_n 0] 0.41
layout::mcon [lindex $y_p 0] 1.46
layout::paint metal1 0.135 0.435 2.58 0.575
layout::paint metal1 2.44 0.435 2.58 0.815
layout::mcon 2.5 0.845

# B NET
# B runs over the state crossing at pad height and rises to the top track
# between the state landing and A's contact.
layout::mcon 0.94 0.845
layout::paint metal1 0.88 0.815 1.93 1.045
layout::paint metal1 1.79 0.815 1.93 1.605
layout::paint metal1 1.79 1.465 3.965 1.605
layout::paint viali 3.765 0.845 3.935 1.015
layout::paint metal1 3.735 0.785 3.965 1.605

# A NET
layout::paint viali 2.1 0.845 2.27 1.015
layout::paint metal1 2.07 0.785 2.3 1.325
layout::paint metal1 2.07 1.185 3.28 1.325
layout::paint viali 3.08 0.845 3.25 1.015
layout::paint metal1 3.05 0.785 3.28 1.325

# NG NET
layout::mcon 2.78 0.44
layout::mcon [lindex $ng_right 0] 0.44
layout::paint metal1 2.72 0.435 4.005 0.575

# PINS
# A is reached at x = 3.45 on the branch A pad, which is stretched for it.
layout::pin A locali 3.0 0.845 3.48 1.015 input signal
layout::pin B locali 0.79 0.845 1.28 1.015 input signal
layout::pin Y locali [lindex $y_n 0] 0.215 [lindex $y_n 1] 0.675 output signal
layout::power_pins

# INNER NET NAMES
# These come after the pins, since a port is made from the first label in its
# box and the pp label lies inside the VPB box.
foreach {net column bottom top} [list ng $ng_left 0.505 $n_top nn $nn 0.505 $n_top pp $pp 1.445 1.615] {
    lassign $column x1 x2
    layout::net_label $net locali $x1 $bottom $x2 $top
}
