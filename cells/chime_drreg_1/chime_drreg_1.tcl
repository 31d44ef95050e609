set keeper_nmos_length 1.5
set keeper_pmos_length 0.5
set nmos_width [rules::get nmos_width]
set pmos_width [rules::get pmos_width]
set gate_length [rules::get gate_length]
set pitch [rules::get contact_pitch]
set margin [rules::get diff_margin]
set size [rules::get contact_size]
set short_nmos [list $gate_length $nmos_width]
set short_pmos [list $gate_length $pmos_width]

layout::begin chime_drreg_1 20

# TRUE RAIL DEVICES
# The true rail is chime_c2_1 mirrored, with EN in the place of B, and the
# false rail repeats chime_c2_1 without B, past a chain break.
set true_n [layout::chain nfet $margin [list \
    $short_nmos [list $keeper_nmos_length $nmos_width] $short_nmos $short_nmos]]
set q1_p [layout::device pfet $margin $gate_length $pmos_width]
set k1_p [layout::device pfet [expr {[dict get $q1_p right] + 0.05}] $keeper_pmos_length $nmos_width]
set enable_p [layout::chain pfet [dict get [lindex $true_n 2] left] \
    [list $short_pmos $short_pmos $short_pmos]]

# FALSE RAIL DEVICES
# EN0P sits over the break and shares its VPWR column with EN1P, so that one
# poly pad drives all three EN gates. Its p0 contact overlaps that of D0P.
set false_x [expr {[dict get [lindex $true_n 3] right] + 2 * $margin}]
set false_n [layout::chain nfet $false_x [list \
    $short_nmos [list $keeper_nmos_length $nmos_width] $short_nmos]]
set d0_p [layout::device pfet $false_x $gate_length $pmos_width]
set q0_x [dict get [lindex $false_n 2] left]
set q0_p [layout::device pfet $q0_x $gate_length $pmos_width]
set k0_p [layout::device pfet [expr {$q0_x - 0.05 - 2 * $pitch - $keeper_pmos_length}] \
    $keeper_pmos_length $nmos_width]

# VALIDITY DEVICES
# The break before the NOR2 is opened by 0.14 and its inverter by 0.08. V0
# takes its contact under the Q0 strap, which then needs li1 spacing from the
# valid_n strap, and the V1 pad moves right to clear the valid_n strap.
set valid_x [expr {[dict get [lindex $false_n 2] right] + 2 * $margin + 0.14}]
set nor_n [layout::chain nfet $valid_x [list $short_nmos $short_nmos]]
set nor_p [layout::chain pfet $valid_x [list $short_pmos $short_pmos]]
set inverter_x [expr {[dict get [lindex $nor_n 1] right] - $pitch + 0.08}]
set v_n [layout::device nfet $inverter_x $gate_length $nmos_width]
set v_p [layout::device pfet $inverter_x $gate_length $pmos_width]

layout::flatten
layout::frame

lassign [layout::columns $true_n] q1_n ground_true state1_n enable_n ground_enable
lassign [layout::gates $true_n] gate_q1 gate_k1 gate_d1 gate_en
lassign [layout::columns $enable_p] state1_p p1 power_enable p0
lassign [layout::gates $enable_p] gate_d1_p gate_en1_p gate_en0_p
lassign [layout::columns $false_n] enable_false state0_n ground_false q0_n
lassign [layout::gates $false_n] gate_d0 gate_k0 gate_q0
lassign [layout::columns $nor_n] ground_nor valid_n_n
lassign [layout::gates $nor_n] gate_v0 gate_v1
set gate_v [dict get $v_n gate]
set v_column [dict get $v_n drain]
set valid_n_p [dict get [lindex $nor_p 0] source]
set power_true [dict get $q1_p drain]
set power_false [dict get $q0_p source]

# KEEPER PMOS JOINS
foreach {keeper x1 x2} [list $k1_p [dict get $q1_p right] [dict get $k1_p left] \
                             $k0_p [dict get $k0_p right] $q0_x] {
    layout::paint pdiff $x1 [dict get $keeper diff_bottom] $x2 [dict get $keeper diff_top]
}
set keeper_li_bottom [expr {[dict get $k1_p diff_bottom] - 0.02}]
set keeper_li_top [expr {[dict get $k1_p diff_top] + 0.02}]
layout::paint locali [lindex $power_true 0] $keeper_li_bottom \
    [lindex [dict get $k1_p source] 1] $keeper_li_top
layout::paint locali [lindex [dict get $k0_p drain] 0] $keeper_li_bottom \
    [lindex $power_false 1] $keeper_li_top

# RAIL STUBS
foreach column [list $ground_true $ground_enable $ground_false $ground_nor [dict get $v_n source]] {
    layout::source_stub $column VGND
}
foreach column [list $power_true $power_enable $power_false [dict get $v_p source]] {
    layout::source_stub $column VPWR
}

# GATE STRAPS
foreach gate [list $gate_q1 $gate_d1 $gate_en $gate_d0 $gate_q0 $gate_v0 $gate_v1 $gate_v] {
    layout::gate_strap $gate
}

# INPUT CONTACTS
# EN's pad sits over the VGND column of the enable NMOS, and its poly runs on
# to the EN0P gate, which has no NMOS below it.
layout::gate_contact 2.645 2.595 2.865 2.51 2.895
layout::gate_contact 3.215 [lindex $gate_en 0] [lindex $gate_en0_p 1] 3.135 3.465
layout::paint poly [lindex $gate_en0_p 0] 1.0 [lindex $gate_en0_p 1] [rules::get pdiff_bottom]
layout::gate_contact 4.085 4.035 4.305 4.005 4.39

# KEEPER GATES
set keeper_poly_top [expr {[dict get $k1_p diff_bottom] - [rules::get poly_endcap]}]
layout::paint poly [lindex [dict get $k1_p gate] 0] 0.785 2.0 $keeper_poly_top
layout::gate_contact 1.75 1.67 2.0 1.67 2.0
layout::paint poly 4.90 0.785 [lindex [dict get $k0_p gate] 1] $keeper_poly_top
layout::gate_contact 4.98 4.90 5.23 4.90 5.23

# STATE1 NET
# Mirrored from chime_c2_1, the strap crosses at the keeper's right end.
layout::state_net state1 [list 2.17 [lindex $state1_n 1]] \
    [list [lindex [dict get $k1_p drain] 0] [lindex $state1_p 1]] {2.17 2.34} {1.33 1.50}
set q1_licon [expr {([lindex $gate_q1 0] + [lindex $gate_q1 1] - $size) / 2.0}]
layout::gate_contact $q1_licon [expr {$q1_licon - 0.05}] [expr {$q1_licon + 0.22}] \
    [expr {$q1_licon - 0.08}] 1.50

# STATE0 NET
layout::state_net state0 [list [lindex $state0_n 0] 4.73] \
    [list [lindex [dict get $d0_p drain] 0] [lindex [dict get $k0_p source] 1]] {4.56 4.73} {5.40 5.57}
set q0_licon [expr {([lindex $gate_q0 0] + [lindex $gate_q0 1] - $size) / 2.0}]
layout::gate_contact $q0_licon [expr {$q0_licon - 0.05}] [expr {$q0_licon + 0.22}] \
    5.40 [expr {$q0_licon + 0.25}]

# ENABLE NET
# A thin wire between the two contacts keeps met1 clear of the EN pin's access
# point above it.
layout::mcon [lindex $enable_n 0] 0.41
layout::mcon [lindex $enable_false 0] 0.41
layout::paint metal1 [expr {[lindex $enable_n 0] - 0.06}] 0.435 \
    [expr {[lindex $enable_false 1] + 0.06}] 0.575

# Q1 NET
# Q1 runs on met1 across the cell to the V1 pad, above the contact band.
set q1_left [expr {[lindex $q1_n 0] - 0.03}]
layout::mcon [lindex $q1_n 0] 0.44
layout::mcon [lindex $q1_n 0] 1.43
layout::paint metal1 $q1_left 0.38 [expr {[lindex $q1_n 1] + 0.03}] 1.66
layout::mcon 1.75 0.845
layout::paint metal1 $q1_left 0.815 1.98 1.045
layout::gate_contact 7.995 7.945 8.215 7.915 8.245
layout::mcon 7.995 0.845
layout::paint metal1 $q1_left 1.405 8.225 1.605
layout::paint metal1 7.935 0.815 8.225 1.605

# Q0 NET
# Q0's strips meet in the chain break, where V0 takes its contact from a
# poly arm under the strap.
set q0_strap [list 6.735 6.905]
layout::paint locali [lindex $q0_n 0] 0.505 [lindex $q0_strap 1] 0.675
layout::paint locali [lindex $q0_n 0] 1.235 [lindex $q0_strap 1] 1.405
layout::paint locali [lindex $q0_strap 0] 0.505 [lindex $q0_strap 1] 1.405
layout::gate_contact 6.815 6.765 [lindex $gate_v0 1] 6.735 7.065
layout::mcon 4.98 0.845
layout::mcon [lindex $q0_strap 0] 0.845
layout::paint metal1 4.92 0.815 [expr {[lindex $q0_strap 1] + 0.06}] 1.045

# VALID_N NET
# The PMOS strip drops into the band and returns to the NMOS row over the V0
# gate. The inverter's pad is reached on met1 under the V1 pad.
layout::paint locali [lindex $valid_n_p 0] 0.845 [lindex $valid_n_p 1] 1.405
layout::paint locali [lindex $valid_n_p 0] 0.845 7.745 1.015
layout::paint locali 7.575 0.505 7.745 1.015
layout::paint locali 7.575 0.505 [lindex $valid_n_n 1] 0.675
layout::gate_contact 8.495 8.445 8.715 8.415 8.745
layout::mcon [lindex $valid_n_n 0] 0.41
layout::mcon 8.445 0.845
layout::paint metal1 [expr {[lindex $valid_n_n 0] - 0.06}] 0.435 8.675 0.61
layout::paint metal1 8.385 0.435 8.675 1.045

# V NET
set v_strap [list 8.915 9.085]
layout::paint locali [lindex $v_column 0] 0.505 [lindex $v_strap 1] 0.675
layout::paint locali [lindex $v_column 0] 1.235 [lindex $v_strap 1] 1.405
layout::paint locali [lindex $v_strap 0] 0.505 [lindex $v_strap 1] 1.405

# PINS
layout::pin D1 locali 2.51 0.845 2.895 1.015 input signal
layout::pin D0 locali 4.005 0.845 4.39 1.015 input signal
layout::pin EN locali 3.135 0.845 3.465 1.015 input signal
layout::pin Q1 locali [lindex $q1_n 0] 0.215 [lindex $q1_n 1] 0.675 output signal
layout::pin Q0 locali [lindex $q0_n 0] 0.215 [lindex $q0_n 1] 0.675 output signal
layout::pin V locali [lindex $v_column 0] 0.505 [lindex $v_strap 1] 0.675 output signal
layout::power_pins
