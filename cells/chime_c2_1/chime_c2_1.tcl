set keeper_nmos_length 1.5
set keeper_pmos_length 0.5
set nmos_width [rules::get nmos_width]
set pmos_width [rules::get pmos_width]
set gate_length [rules::get gate_length]

layout::begin chime_c2_1 8

# DEVICES
set nmos [layout::chain nfet [rules::get diff_margin] [list \
    [list $gate_length $nmos_width] \
    [list $gate_length $nmos_width] \
    [list $keeper_nmos_length $nmos_width] \
    [list $gate_length $nmos_width]]]
set pmos [layout::chain pfet [rules::get diff_margin] [list \
    [list $gate_length $pmos_width] \
    [list $gate_length $pmos_width]]]
set inverter_x [dict get [lindex $nmos 3] left]
set inverter_p [layout::device pfet $inverter_x $gate_length $pmos_width]

# The keeper PMOS is narrower than its neighbours, so it shares no contact.
# Its source diffusion is joined to the inverter's 0.05 um short of a
# contact, keeping the two licons apart and the width step off both gates.
set keeper_x [expr {$inverter_x - 0.05 - 2 * [rules::get contact_pitch] - $keeper_pmos_length}]
set keeper_p [layout::device pfet $keeper_x $keeper_pmos_length $nmos_width]

layout::flatten
layout::frame

lassign [layout::columns $nmos] ground_left nn state_n ground_right y_n
lassign [layout::columns $pmos] power_left pp state_p
set power_right [dict get $inverter_p source]
set y_p [dict get $inverter_p drain]
lassign [layout::gates $nmos] gate_b gate_a gate_keeper gate_inverter
set keeper_p_gate [dict get $keeper_p gate]
set keeper_p_top [dict get $keeper_p diff_top]
set keeper_p_bottom [dict get $keeper_p diff_bottom]

layout::paint pdiff [dict get $keeper_p right] $keeper_p_bottom $inverter_x $keeper_p_top

# RAIL STUBS
foreach column [list $ground_left $ground_right] {
    layout::source_stub $column VGND
}
foreach column [list $power_left $power_right] {
    layout::source_stub $column VPWR
}
layout::paint locali [lindex [dict get $keeper_p drain] 0] [expr {$keeper_p_bottom - 0.02}] \
    [lindex $power_right 1] [expr {$keeper_p_top + 0.02}]

# INPUT CONTACTS
# B's contact moves left over its source column so that A's pad clears it.
foreach gate [list $gate_b $gate_a $gate_inverter] {
    layout::gate_strap $gate
}
layout::gate_contact 0.285 0.235 [lindex $gate_b 1] 0.205 0.535
layout::gate_contact 0.855 0.805 1.075 0.775 1.16

# KEEPER GATE
layout::paint poly 1.67 0.785 [lindex $keeper_p_gate 1] [expr {$keeper_p_bottom - 0.13}]
layout::gate_contact 1.75 1.67 2.0 1.67 2.0

# STATE NET
set state_p_right [lindex [dict get $keeper_p source] 1]
layout::state_net state [list [lindex $state_n 0] 1.50] [list [lindex $state_p 0] $state_p_right] \
    {1.33 1.50} {2.17 2.34}
set inverter_licon [expr {([lindex $gate_inverter 0] + [lindex $gate_inverter 1] - [rules::get contact_size]) / 2.0}]
layout::gate_contact $inverter_licon [expr {$inverter_licon - 0.05}] [expr {$inverter_licon + 0.22}] \
    2.17 [expr {$inverter_licon + 0.25}]

# OUTPUT NET
layout::mcon [lindex $y_n 0] 0.44
layout::mcon [lindex $y_p 0] 1.43
layout::paint metal1 [expr {[lindex $y_n 0] - 0.03}] 0.38 [expr {[lindex $y_n 1] + 0.03}] 1.66
layout::mcon 1.75 0.845
layout::paint metal1 1.69 0.815 [expr {[lindex $y_n 1] + 0.03}] 1.045

# PINS
layout::pin A locali 0.775 0.845 1.16 1.015 input signal
layout::pin B locali 0.205 0.845 0.535 1.015 input signal
layout::pin Y locali [lindex $y_n 0] 0.215 [lindex $y_n 1] 0.675 output signal
layout::power_pins
