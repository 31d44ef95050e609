set keeper_pmos_length 0.3
set keeper_width 0.42
set nmos_width [rules::get nmos_width]
set pmos_width [rules::get pmos_width]
set gate_length [rules::get gate_length]
set pitch [rules::get contact_pitch]
set margin [rules::get diff_margin]
set break [expr {2 * $margin}]
set size [rules::get contact_size]
set short_nmos [list $gate_length $nmos_width]
set short_pmos [list $gate_length $pmos_width]

# The valid_n contact is opened so that its strap crosses the band between
# the V0 and V1 pads, and the V1 to EN1 junction so that the EN1 pad clears
# the V1 pad.
set valid_opening 0.40
set enable_opening 0.26
set input_opening 0.14

layout::begin chime_drreg_1 24

# NMOS ROW
# Left to right: the false rail's inverter, gated keeper pair and inputs,
# the shared EN device, the NOR2 with its inverter, and the true rail
# mirrored.
set x $margin
set c0 [layout::chain nfet $x [list $short_nmos]]
set x [expr {[dict get [lindex $c0 end] right] + $break}]
set b0 [layout::chain nfet $x [list $short_nmos $short_nmos]]
set x [expr {[dict get [lindex $b0 end] right] + $break}]
set gd0_n [layout::device nfet $x $gate_length $nmos_width]
set x [expr {[dict get $gd0_n right] - $pitch + $input_opening}]
set a0 [concat [list $gd0_n] [layout::chain nfet $x [list $short_nmos $short_nmos]]]
set x [expr {[dict get [lindex $a0 end] right] + $break}]
set nv_n [layout::device nfet $x $gate_length $nmos_width]
set x [expr {[dict get $nv_n right] + $break}]
set nv0_n [layout::device nfet $x $gate_length $nmos_width]
set x [expr {[dict get $nv0_n right] - $pitch + $valid_opening}]
set nv1_n [layout::device nfet $x $gate_length $nmos_width]
set x [expr {[dict get $nv1_n right] - $pitch + $enable_opening}]
set gen1_n [layout::device nfet $x $gate_length $nmos_width]
set x [expr {[dict get $gen1_n right] - $pitch + $input_opening}]
set a1 [list $gen1_n [layout::device nfet $x $gate_length $nmos_width]]
set x [expr {[dict get [lindex $a1 end] right] + $break}]
set b1 [layout::chain nfet $x [list $short_nmos $short_nmos]]
set x [expr {[dict get [lindex $b1 end] right] + $break}]
set c1 [layout::chain nfet $x [list $short_nmos]]

lassign [layout::gates $c0] gate_q0
lassign [layout::gates $b0] gate_g0 gate_d0
lassign [layout::gates $a0] gate_gd0 gate_gen0 gate_en
set gate_v [dict get $nv_n gate]
set gate_v0 [dict get $nv0_n gate]
set gate_v1 [dict get $nv1_n gate]
lassign [layout::gates $a1] gate_gen1 gate_gd1
lassign [layout::gates $b1] gate_d1 gate_g1
lassign [layout::gates $c1] gate_q1

# PMOS ROW
# Each keeper sits over its gated-branch Q device, with its VPWR contact
# fixed beside the inverter and its length growing toward the state side,
# where its diffusion joins the D device's 0.05 um short of a contact.
set pq0 [layout::device pfet [dict get [lindex $c0 0] left] $gate_length $pmos_width]
set pk0 [layout::device pfet [expr {[lindex $gate_g0 0] - $pitch}] \
    $keeper_pmos_length $keeper_width]
set p_a0 [list [layout::device pfet [dict get [lindex $a0 0] left] $gate_length $pmos_width] \
    [layout::device pfet [dict get [lindex $a0 1] left] $gate_length $pmos_width]]
set pv [layout::device pfet [dict get $nv_n left] $gate_length $pmos_width]
set pv0 [layout::device pfet [dict get $nv0_n left] $gate_length $pmos_width]
set pv1 [layout::device pfet [dict get $nv1_n left] $gate_length $pmos_width]
set p_a1 [list [layout::device pfet [dict get [lindex $a1 0] left] $gate_length $pmos_width] \
    [layout::device pfet [dict get [lindex $a1 1] left] $gate_length $pmos_width]]
set pk1 [layout::device pfet [expr {[lindex $gate_g1 1] - $keeper_pmos_length - $pitch}] \
    $keeper_pmos_length $keeper_width]
set pq1 [layout::device pfet [dict get [lindex $c1 0] left] $gate_length $pmos_width]

layout::flatten
layout::frame

# COLUMNS
lassign [layout::columns $c0] ground_q0 q0_n
lassign [layout::columns $b0] ng0_end state0_n enable0
lassign [layout::columns $a0] ground_a0 - - ground_en enable_en
lassign [layout::columns [list $nv_n]] v_n ground_v
set ground_v0 [dict get $nv0_n source]
lassign [layout::columns $a1] ground_v1 - ground_a1
lassign [layout::columns $b1] enable1 state1_n ng1_end
lassign [layout::columns $c1] q1_n ground_q1
set power_q0 [dict get $pq0 source]
set q0_p [dict get $pq0 drain]
set power_k0 [dict get $pk0 source]
set state0_p [dict get $pk0 drain]
set power_en0 [dict get [lindex $p_a0 1] drain]
set v_p [dict get $pv source]
set power_v [dict get $pv drain]
set valid_n_p [dict get $pv0 source]
set power_en1 [dict get [lindex $p_a1 0] source]
set state1_p [dict get $pk1 source]
set power_k1 [dict get $pk1 drain]
set q1_p [dict get $pq1 source]
set power_q1 [dict get $pq1 drain]

# WIDTH STEPS AND OPENINGS
# Diffusion fills the openings and the keeper joints. The keepers' joints run
# at the keeper's width, 0.05 um or more from the wider device's contact.
set p_keeper_bottom [dict get $pk0 diff_bottom]
set p_top [rules::get pdiff_top]
set n_bottom [rules::get ndiff_bottom]
set n_top [rules::get ndiff_top]
set p_bottom [rules::get pdiff_bottom]
layout::paint pdiff [dict get $pk0 right] $p_keeper_bottom [dict get [lindex $p_a0 0] left] $p_top
layout::paint pdiff [dict get [lindex $p_a1 1] right] $p_keeper_bottom [dict get $pk1 left] $p_top
foreach {left right} [list [lindex $a0 0] [lindex $a0 1] $nv0_n $nv1_n $nv1_n [lindex $a1 0] \
                          [lindex $a1 0] [lindex $a1 1]] {
    layout::paint ndiff [dict get $left right] $n_bottom [dict get $right left] $n_top
}
foreach {left right} [list [lindex $p_a0 0] [lindex $p_a0 1] $pv0 $pv1 $pv1 [lindex $p_a1 0] \
                          [lindex $p_a1 0] [lindex $p_a1 1]] {
    layout::paint pdiff [dict get $left right] $p_bottom [dict get $right left] $p_top
}

# Inner nodes that carry no external connection lose their contacts: the
# p nodes of the pull-up stacks, pv of the NOR2, and the D devices' state
# side, which reaches the keeper's contact through the joint. The freed PMOS
# row carries the D and EN risers.
set inset [expr {($pitch - $size) / 2.0}]
foreach {left right} [list [lindex $p_a0 0] [lindex $p_a0 1] $pv0 $pv1 [lindex $p_a1 0] [lindex $p_a1 1]] {
    set x1 [lindex [dict get $left gate] 1]
    set x2 [lindex [dict get $right gate] 0]
    layout::box $x1 $p_bottom $x2 $p_top
    erase pdiffc
    layout::box $x1 [expr {$p_bottom - 0.02}] $x2 [expr {$p_top + 0.02}]
    erase locali
    layout::paint pdiff $x1 $p_bottom $x2 $p_top
}
foreach {device side} [list [lindex $p_a0 0] source [lindex $p_a1 1] drain] {
    lassign [dict get $device $side] x1 x2
    layout::box [expr {$x1 - $inset}] $p_bottom [expr {$x2 + $inset}] $p_top
    erase pdiffc
    layout::box [expr {$x1 - $inset}] [expr {$p_bottom - 0.02}] [expr {$x2 + $inset}] [expr {$p_top + 0.02}]
    erase locali
    layout::paint pdiff [expr {$x1 - $inset}] $p_bottom [expr {$x2 + $inset}] $p_top
}

# The NMOS contacts on either side of an opening become one.
foreach {left right} [list [lindex $a0 0] [lindex $a0 1] $nv1_n [lindex $a1 0] [lindex $a1 0] [lindex $a1 1]] {
    set x1 [lindex [dict get $left drain] 0]
    set x2 [lindex [dict get $right source] 1]
    layout::paint ndiffc $x1 [expr {$n_bottom + $inset}] $x2 [expr {$n_top - $inset}]
    layout::paint locali $x1 [expr {$n_bottom - 0.02}] $x2 [expr {$n_top + 0.02}]
}
set x1 [lindex [dict get $pv1 drain] 0]
set x2 [lindex [dict get [lindex $p_a1 0] source] 1]
layout::paint pdiffc $x1 [expr {$p_bottom + $inset}] $x2 [expr {$p_top - $inset}]
layout::paint locali $x1 [expr {$p_bottom - 0.02}] $x2 [expr {$p_top + 0.02}]

# RAIL STUBS
foreach column [list $ground_q0 $ground_a0 $ground_en $ground_v $ground_v0 \
                    [dict get $nv1_n drain] $ground_a1 $ground_q1] {
    layout::source_stub $column VGND
}
foreach column [list $power_q0 $power_k0 $power_en0 $power_v [dict get $pv1 drain] \
                    $power_k1 $power_q1] {
    layout::source_stub $column VPWR
}

# GATE STRAPS
foreach gate [list $gate_q0 $gate_g0 $gate_gd0 $gate_gen0 $gate_v $gate_v0 $gate_v1 \
                  $gate_gen1 $gate_gd1 $gate_g1 $gate_q1] {
    layout::gate_strap $gate
}
