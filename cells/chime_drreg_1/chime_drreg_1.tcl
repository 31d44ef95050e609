set keeper_pmos_length 0.25
set narrow_width 0.42
set nmos_width [rules::get nmos_width]
set pmos_width [rules::get pmos_width]
set gate_length [rules::get gate_length]
set pitch [rules::get contact_pitch]
set margin [rules::get diff_margin]
set break [expr {2 * $margin}]
set size [rules::get contact_size]
set short_nmos [list $gate_length $nmos_width]
set short_pmos [list $gate_length $pmos_width]
set input_pmos [list $gate_length $narrow_width]

# OPENINGS
# The valid_n contact is opened so that its strap crosses the band between
# the V0 and V1 pads, the V1 to EN1 junction so that the EN1 pad clears the
# V1 pad, and the true rail's ng1 contact so that the EN1 and D1 pads clear
# each other.
set valid_opening 0.18
set enable_opening 0.18
set input_opening 0.14

layout::begin chime_drreg_1 23

# NMOS ROW
# Left to right: the false rail's inverter, its Q0 and D0 devices around
# state0, its gated-branch D0 and EN devices with the shared NEN, the
# validity inverter and NOR2, and the true rail mirrored.
set x $margin
set inverter0 [layout::chain nfet $x [list $short_nmos]]
set x [expr {[dict get [lindex $inverter0 end] right] + $break}]
set stack0 [layout::chain nfet $x [list $short_nmos $short_nmos]]
set x [expr {[dict get [lindex $stack0 end] right] + $break}]
set branch0 [layout::chain nfet $x [list $short_nmos $short_nmos $short_nmos]]
set x [expr {[dict get [lindex $branch0 end] right] + $break}]
set nv_n [layout::device nfet $x $gate_length $nmos_width]
set x [expr {[dict get $nv_n right] + $break}]
set nv0_n [layout::device nfet $x $gate_length $nmos_width]
set x [expr {[dict get $nv0_n right] - $pitch + $valid_opening}]
set nv1_n [layout::device nfet $x $gate_length $nmos_width]
set x [expr {[dict get $nv1_n right] - $pitch + $enable_opening}]
set gen1_n [layout::device nfet $x $gate_length $nmos_width]
set x [expr {[dict get $gen1_n right] - $pitch + $input_opening}]
set branch1 [list $gen1_n [layout::device nfet $x $gate_length $nmos_width]]
set x [expr {[dict get [lindex $branch1 end] right] + $break}]
set stack1 [layout::chain nfet $x [list $short_nmos $short_nmos]]
set x [expr {[dict get [lindex $stack1 end] right] + $break}]
set inverter1 [layout::chain nfet $x [list $short_nmos]]

lassign [layout::gates $inverter0] gate_q0
lassign [layout::gates $stack0] gate_g0 gate_d0
lassign [layout::gates $branch0] gate_gd0 gate_gen0 gate_en
set gate_v [dict get $nv_n gate]
set gate_v0 [dict get $nv0_n gate]
set gate_v1 [dict get $nv1_n gate]
lassign [layout::gates $branch1] gate_gen1 gate_gd1
lassign [layout::gates $stack1] gate_d1 gate_g1
lassign [layout::gates $inverter1] gate_q1

# PMOS ROW
# Each keeper sits over its gated-branch Q device with its VPWR contact
# fixed beside the inverter, so that its length grows toward the state side.
set pq0 [layout::device pfet [dict get [lindex $inverter0 0] left] $gate_length $pmos_width]
set pk0 [layout::device pfet [expr {[lindex $gate_g0 0] - $pitch}] \
    $keeper_pmos_length $narrow_width]
set inputs0_p [layout::chain pfet [dict get [lindex $branch0 0] left] [list $input_pmos $input_pmos]]
set pv [layout::device pfet [dict get $nv_n left] $gate_length $pmos_width]
set pv0 [layout::device pfet [dict get $nv0_n left] $gate_length $pmos_width]
set pv1 [layout::device pfet [dict get $nv1_n left] $gate_length $pmos_width]
set inputs1_p [list [layout::device pfet [dict get [lindex $branch1 0] left] $gate_length $narrow_width] \
    [layout::device pfet [dict get [lindex $branch1 1] left] $gate_length $narrow_width]]
set pk1 [layout::device pfet [expr {[lindex $gate_g1 1] - $keeper_pmos_length - $pitch}] \
    $keeper_pmos_length $narrow_width]
set pq1 [layout::device pfet [dict get [lindex $inverter1 0] left] $gate_length $pmos_width]

layout::flatten
layout::frame

# COLUMNS
lassign [layout::columns $inverter0] ground_q0 q0_n
lassign [layout::columns $stack0] ng0_end state0_n enable0
lassign [layout::columns $branch0] ground_a0 ng0_mid ground_en enable_en
lassign [layout::columns [list $nv_n]] v_n ground_v
set ground_v0 [dict get $nv0_n source]
set ng1_mid [dict get [lindex $branch1 0] drain]
set ground_a1 [dict get [lindex $branch1 1] drain]
lassign [layout::columns $stack1] enable1 state1_n ng1_end
lassign [layout::columns $inverter1] q1_n ground_q1
set power_q0 [dict get $pq0 source]
set power_k0 [dict get $pk0 source]
set state0_p [dict get $pk0 drain]
set power_en0 [dict get [lindex $inputs0_p 1] drain]
set power_v [dict get $pv drain]
set valid_n_p [dict get $pv0 source]
set state1_p [dict get $pk1 source]
set power_k1 [dict get $pk1 drain]
set power_q1 [dict get $pq1 drain]

# WIDTH STEPS AND OPENINGS
# Diffusion fills the openings, and each keeper's diffusion runs on at its
# own width to the D device. The one width step, from V1P to EN1P, lies at
# the end of V1P's diffusion, 0.29 um past its gate and 0.18 um short of
# EN1P's.
set p_keeper_bottom [dict get $pk0 diff_bottom]
set p_top [rules::get pdiff_top]
set n_bottom [rules::get ndiff_bottom]
set n_top [rules::get ndiff_top]
set p_bottom [rules::get pdiff_bottom]
layout::paint pdiff [dict get $pk0 right] $p_keeper_bottom [dict get [lindex $inputs0_p 0] left] $p_top
layout::paint pdiff [dict get [lindex $inputs1_p 1] right] $p_keeper_bottom [dict get $pk1 left] $p_top
set openings [list $nv0_n $nv1_n $nv1_n [lindex $branch1 0] [lindex $branch1 0] [lindex $branch1 1]]
foreach {left right} $openings {
    layout::paint ndiff [dict get $left right] $n_bottom [dict get $right left] $n_top
}
foreach {left right} [list $pv0 $pv1 $pv1 [lindex $inputs1_p 0] [lindex $inputs1_p 0] [lindex $inputs1_p 1]] {
    set bottom [expr {max([dict get $left diff_bottom], [dict get $right diff_bottom])}]
    layout::paint pdiff [dict get $left right] $bottom [dict get $right left] $p_top
}

# INNER CONTACTS REMOVED
# The p nodes, pv and the D devices' state side carry no connection of
# their own, and EN1P's VPWR side is reached through V1P's contact. The
# freed PMOS row carries the D and EN risers.
set inset [expr {($pitch - $size) / 2.0}]
foreach {left right} [list [lindex $inputs0_p 0] [lindex $inputs0_p 1] $pv0 $pv1 \
                          [lindex $inputs1_p 0] [lindex $inputs1_p 1]] {
    set x1 [lindex [dict get $left gate] 1]
    set x2 [lindex [dict get $right gate] 0]
    layout::box $x1 $p_bottom $x2 $p_top
    erase pdiffc
    layout::box $x1 [expr {$p_bottom - 0.02}] $x2 [expr {$p_top + 0.02}]
    erase locali
    layout::paint pdiff $x1 [dict get $left diff_bottom] $x2 $p_top
}
foreach {device side} [list [lindex $inputs0_p 0] source [lindex $inputs1_p 1] drain \
                           [lindex $inputs1_p 0] source] {
    lassign [dict get $device $side] x1 x2
    if {$side eq "source"} {
        set x2 [expr {$x2 + $inset}]
    } else {
        set x1 [expr {$x1 - $inset}]
    }
    layout::box $x1 $p_bottom $x2 $p_top
    erase pdiffc
    layout::box $x1 [expr {$p_bottom - 0.02}] $x2 [expr {$p_top + 0.02}]
    erase locali
    layout::paint pdiff $x1 [dict get $device diff_bottom] $x2 $p_top
}

# The NMOS contacts on either side of an opening become one.
foreach {left right} $openings {
    set x1 [lindex [dict get $left drain] 0]
    set x2 [lindex [dict get $right source] 1]
    layout::paint ndiffc $x1 [expr {$n_bottom + $inset}] $x2 [expr {$n_top - $inset}]
    layout::paint locali $x1 [expr {$n_bottom - 0.02}] $x2 [expr {$n_top + 0.02}]
}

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

# TRACKS
# Band pads and their met1 sit at the licon rows. met1 runs on T1 over the
# NMOS row, T2 along the band, T3 between band and PMOS vias, low where it
# passes a PMOS via and high where it passes a band via, and T4 over the PMOS
# row.
set li_end [rules::get li_contact_end]
set overhang [rules::get li_overhang]
set pad_bottom [rules::get gate_licon_bottom]
set pad_top [rules::get gate_licon_top]
set n_li_top [expr {$n_top + $overhang}]
set p_li_bottom [expr {$p_bottom - $overhang}]
set p_li_top [expr {$p_top + $overhang}]
set keeper_li_bottom [expr {$p_keeper_bottom - $overhang}]
set t1_via 0.41
set t1 {0.435 0.575}
set t2 {0.815 0.955}
set t3_low {1.12 1.26}
set t3_high {1.185 1.325}
set t3_via 1.105
set t4_via 1.43
set t4 {1.465 1.605}
set riser_top 1.66
set bar {0.795 1.045}

# FALSE RAIL: Q0
# Q0's strips are joined across the band, and a run along the band reaches
# the NG0 pad over the chain break. The inverter pads at both cell ends keep
# their licons 0.235 um from the edge, so that the nitride cut clears the
# neighbour's. The output straps beside them step 0.02 um away and overlap
# their strips by a contact's height, which leaves no narrow neck.
lassign $q0_n q0_x1 q0_x2
set q0_x1 [expr {$q0_x1 + 0.02}]
set q0_x2 [expr {$q0_x2 + 0.02}]
layout::paint locali $q0_x1 [expr {$n_li_top - $size}] $q0_x2 [expr {$p_li_bottom + $size}]
set ng0_licon [expr {[lindex $gate_g0 0] - 0.21}]
layout::gate_contact $ng0_licon [expr {$ng0_licon - 0.05}] [lindex $gate_g0 1] \
    [expr {$ng0_licon - $li_end}] [expr {$ng0_licon + $size + $li_end}]
layout::paint locali $q0_x1 $pad_bottom [expr {$ng0_licon + $size + $li_end}] $pad_top
layout::paint viali $q0_x1 $t3_via $q0_x2 [expr {$t3_via + $size}]
layout::paint metal1 [expr {$q0_x1 - 0.06}] [expr {$t3_via - 0.03}] [expr {$q0_x2 + 0.06}] [expr {$t3_via + $size + 0.03}]

# FALSE RAIL: STATE0
# The strap rises on the state column into the keeper's contact, stepping
# over the keeper gate as it lengthens, and reaches the inverter's pad on T4.
# The T4 via sits 0.07 um toward the keeper's VPWR tab, which leaves room for
# T3 to step between it and the enable via.
lassign $state0_n x1 x2
set state0_via [expr {$x1 - 0.07}]
layout::paint locali $x1 $n_li_top $x2 $p_li_top
layout::paint locali $state0_via $keeper_li_bottom [expr {max($x2, [lindex $state0_p 1])}] $p_li_top
layout::paint viali $state0_via $t4_via [expr {$state0_via + $size}] [expr {$t4_via + $size}]
layout::paint metal1 [expr {$state0_via - 0.06}] [expr {$t4_via - 0.03}] \
    [expr {$state0_via + $size + 0.06}] [expr {$t4_via + $size + 0.03}]
set q0_pad [expr {[lindex $gate_q0 0] - 0.19}]
layout::gate_contact $q0_pad [expr {$q0_pad - 0.05}] [lindex $gate_q0 1] \
    [expr {$q0_pad - $li_end}] [expr {$q0_pad + $size + $li_end}]
layout::paint viali $q0_pad $pad_bottom [expr {$q0_pad + $size}] $pad_top
layout::paint metal1 [expr {$q0_pad - 0.03}] [expr {$pad_bottom - 0.06}] \
    [expr {$q0_pad + $size + 0.03}] [lindex $t4 1]
layout::paint metal1 [expr {$q0_pad - 0.03}] [lindex $t4 0] [expr {$state0_via + $size + 0.06}] [lindex $t4 1]
layout::net_label state0 locali $x1 $pad_bottom $x2 $pad_top

# FALSE RAIL: NG0
layout::mcon [lindex $ng0_end 0] $t1_via
layout::mcon [lindex $ng0_mid 0] $t1_via
layout::paint metal1 [expr {[lindex $ng0_end 0] - 0.06}] [lindex $t1 0] \
    [expr {[lindex $ng0_mid 1] + 0.06}] [lindex $t1 1]
layout::net_label ng0 locali [lindex $ng0_mid 0] $n_bottom [lindex $ng0_mid 1] $n_top

# FALSE RAIL: D0
# ND0 and the gated-branch D0 device face each other across the chain break,
# so a poly bar in the band joins them. The pin rises on an access column
# over D0P, whose contacts are removed.
layout::paint poly [lindex $gate_d0 0] $n_top [lindex $gate_d0 1] [lindex $bar 1]
layout::paint poly [lindex $gate_d0 0] [lindex $bar 0] [lindex $gate_gd0 1] [lindex $bar 1]
set d0_licon [expr {([lindex $gate_gd0 0] + [lindex $gate_gd0 1] - $size) / 2.0}]
layout::gate_contact $d0_licon [expr {$d0_licon - 0.05}] [expr {$d0_licon + $size + 0.05}] \
    [expr {$d0_licon - $li_end}] [expr {$d0_licon + $size + $li_end}]
set d0_pin 2.99
set d0_riser [list [expr {$d0_pin - 0.085}] [expr {$d0_pin + 0.085}]]
layout::paint locali [lindex $d0_riser 0] $pad_bottom [lindex $d0_riser 1] $riser_top

# FALSE RAIL: ENABLE
# The enable contact at the end of the D0 chain reaches the band, where its
# via stands clear of the state via on T4, runs on T2 and drops to T1 past
# the ng0 via to reach the NEN contact.
lassign $enable0 x1 x2
set enable0_via [expr {[lindex $state0_n 1] + 0.375}]
set x3 [expr {$enable0_via + 0.06}]
layout::paint locali $x1 $n_li_top $x2 $pad_top
layout::paint locali $x1 $pad_bottom [expr {$x3 + $size}] $pad_top
layout::paint viali $x3 $pad_bottom [expr {$x3 + $size}] $pad_top
layout::paint metal1 $enable0_via [expr {$pad_bottom - 0.03}] [expr {$enable0_via + 0.29}] [expr {$pad_top + 0.03}]
set drop0 [expr {[lindex $ng0_mid 1] + 0.06 + 0.14}]
layout::paint metal1 $enable0_via [lindex $t2 0] [expr {$drop0 + 0.14}] [lindex $t2 1]
layout::paint metal1 $drop0 [lindex $t1 0] [expr {$drop0 + 0.14}] [lindex $t2 1]
lassign $enable_en x1 x2
layout::mcon $x1 $t1_via
set enable_via [list [expr {$x1 - 0.06}] [expr {$x2 + 0.06}]]
layout::paint metal1 $drop0 [lindex $t1 0] [lindex $enable_via 1] [lindex $t1 1]
layout::net_label enable locali $x1 $n_bottom $x2 $n_top

# EN
# NGEN0, EN0P and the shared NEN form one poly group. Its pad sits over the
# enable contact, and the EN pin rises on an access column where no PMOS
# lies. EN1 joins on T4.
layout::paint poly [lindex $gate_en 0] $n_top [lindex $gate_en 1] [lindex $bar 1]
layout::paint poly [lindex $gate_gen0 0] [lindex $bar 0] [lindex $gate_en 1] [lindex $bar 1]
set en_licon [expr {[lindex $gate_en 1] + 0.03}]
layout::gate_contact $en_licon [lindex $gate_en 0] [expr {$en_licon + $size + 0.05}] \
    [expr {$en_licon - $li_end}] [expr {$en_licon + $size + $li_end}]
set en_pin 3.91
set en_riser [list [expr {$en_pin - 0.025}] [expr {$en_pin + 0.145}]]
layout::paint locali [lindex $en_riser 0] $pad_bottom [lindex $en_riser 1] $riser_top
layout::paint viali [lindex $en_riser 0] $t4_via [lindex $en_riser 1] [expr {$t4_via + $size}]
layout::paint metal1 [expr {[lindex $en_riser 0] - 0.06}] [expr {$t4_via - 0.03}] \
    [expr {[lindex $en_riser 1] + 0.06}] [expr {$t4_via + $size + 0.03}]

# VALIDITY: V AND ITS INVERTER PAD
# V's strap widens along the band to the next access column.
lassign $v_n x1 x2
set v_pin [expr {0.23 + 0.46 * ceil(($x1 - 0.23) / 0.46)}]
set x2 [expr {max($x2, $v_pin + 0.005)}]
set v_strap [list $x1 $x2]
layout::paint locali $x1 $n_li_top [lindex $v_n 1] $p_li_bottom
layout::paint locali $x1 $pad_bottom $x2 $pad_top
set nv_licon [expr {$x2 + 0.25}]
layout::gate_contact $nv_licon [lindex $gate_v 0] [expr {$nv_licon + $size + 0.05}] \
    [expr {$nv_licon - $li_end}] [expr {$nv_licon + $size + $li_end}]

# VALIDITY: VALID_N
# valid_n stays on li1. It drops into the band beside V0P's contact to the
# inverter's pad, and the NMOS contact, opened between the V0 and V1 pads,
# rises over the freed pv node and V0P's gate to meet it.
lassign $valid_n_p vx1 vx2
set drop_x1 [expr {$vx1 - 0.22}]
set drop_x2 [expr {$vx1 - 0.05}]
layout::paint locali [expr {$nv_licon - $li_end}] $pad_bottom $drop_x2 $pad_top
layout::paint locali $drop_x1 $pad_top $drop_x2 1.445
layout::paint locali $drop_x2 $p_li_bottom $vx1 1.445
lassign [dict get $nv0_n drain] x1 -
lassign [dict get $nv1_n source] cx1 cx2
layout::paint locali $x1 [expr {$n_bottom - $overhang}] $cx2 $n_li_top
layout::paint locali $cx1 $n_li_top $cx2 1.445
layout::paint locali $drop_x1 1.445 $cx2 $p_li_top
layout::net_label valid_n locali $cx1 $pad_bottom $cx2 $pad_top

# VALIDITY: Q0 AND Q1 PADS
set v0_licon [expr {$drop_x2 + 0.25}]
layout::gate_contact $v0_licon [expr {min([lindex $gate_v0 0], $v0_licon - 0.05)}] [expr {$v0_licon + $size + 0.05}] \
    [expr {$v0_licon - $li_end}] [expr {$v0_licon + $size + $li_end}]
set v1_licon [expr {$cx2 + 0.25}]
layout::gate_contact $v1_licon [lindex $gate_v1 0] [expr {$v1_licon + $size + 0.05}] \
    [expr {$v1_licon - $li_end}] [expr {$v1_licon + $size + $li_end}]
foreach licon [list $v0_licon $v1_licon] {
    layout::paint viali $licon $pad_bottom [expr {$licon + $size}] $pad_top
    layout::paint metal1 [expr {$licon - 0.03}] [expr {$pad_bottom - 0.06}] \
        [expr {$licon + $size + 0.03}] [lindex $t3_high 1]
}

# TRUE RAIL: EN1
set en1_licon [expr {$v1_licon + 0.50}]
layout::gate_contact $en1_licon [expr {$en1_licon - 0.05}] \
    [expr {max($en1_licon + $size + 0.05, [lindex $gate_gen1 1])}] \
    [expr {$en1_licon - $li_end}] [expr {$en1_licon + $size + $li_end}]
set en1_riser [list [expr {$v1_licon + $size + $li_end + 0.17}] [expr {$v1_licon + $size + $li_end + 0.34}]]
layout::paint locali [lindex $en1_riser 0] $pad_bottom [lindex $en1_riser 1] $riser_top
layout::paint viali [lindex $en1_riser 0] $t4_via [lindex $en1_riser 1] [expr {$t4_via + $size}]
layout::paint metal1 [expr {[lindex $en1_riser 0] - 0.06}] [expr {$t4_via - 0.03}] \
    [expr {[lindex $en1_riser 1] + 0.06}] [expr {$t4_via + $size + 0.03}]
layout::paint metal1 [expr {[lindex $en_riser 0] - 0.06}] [lindex $t4 0] \
    [expr {[lindex $en1_riser 1] + 0.06}] [lindex $t4 1]

# TRUE RAIL: D1
# As D0, with the pin on the access column left of the D1 pad.
layout::paint poly [lindex $gate_d1 0] $n_top [lindex $gate_d1 1] [lindex $bar 1]
layout::paint poly [lindex $gate_gd1 0] [lindex $bar 0] [lindex $gate_d1 1] [lindex $bar 1]
set d1_licon [expr {([lindex $gate_gd1 0] + [lindex $gate_gd1 1] - $size) / 2.0}]
layout::gate_contact $d1_licon [expr {$d1_licon - 0.05}] [expr {$d1_licon + $size + 0.05}] \
    [expr {$d1_licon - $li_end}] [expr {$d1_licon + $size + $li_end}]
set d1_pin 7.59
set d1_riser [list [expr {$d1_pin - 0.085}] [expr {$d1_pin + 0.085}]]
layout::paint locali [lindex $d1_riser 0] $pad_bottom [lindex $d1_riser 1] $riser_top

# TRUE RAIL: NG1
lassign $ng1_end x1 x2
layout::mcon $x1 $t1_via
set ng1_via [lindex [dict get [lindex $branch1 1] source] 0]
layout::mcon $ng1_via $t1_via
layout::paint metal1 [expr {$ng1_via - 0.06}] [lindex $t1 0] [expr {$x2 + 0.06}] [lindex $t1 1]
layout::net_label ng1 locali [lindex $ng1_mid 0] $n_bottom [lindex $ng1_mid 1] $n_top

# TRUE RAIL: ENABLE
# The enable contact of the D1 chain reaches the band left of its column and
# runs on T2, then drops to T1 past the ng1 via to reach the NEN contact.
lassign $enable1 x1 x2
set enable1_via [expr {[lindex $state1_n 0] + 0.01 - 0.67}]
set x3 [expr {$enable1_via + 0.06}]
layout::paint locali $x1 $n_li_top $x2 $pad_top
layout::paint locali $x3 $pad_bottom $x2 $pad_top
layout::paint viali $x3 $pad_bottom [expr {$x3 + $size}] $pad_top
layout::paint metal1 $enable1_via [expr {$pad_bottom - 0.03}] [expr {$enable1_via + 0.29}] [expr {$pad_top + 0.03}]
set drop [expr {$v1_licon + $size + 0.03 + 0.14}]
layout::paint metal1 $drop [lindex $t2 0] [expr {$enable1_via + 0.29}] [lindex $t2 1]
layout::paint metal1 $drop [lindex $t1 0] [expr {$drop + 0.14}] [lindex $t2 1]
layout::paint metal1 [lindex $enable_via 0] [lindex $t1 0] [expr {$drop + 0.14}] [lindex $t1 1]

# TRUE RAIL: STATE1
lassign $state1_n x1 x2
set state1_x [expr {$x1 + 0.07}]
layout::paint locali $x1 $n_li_top $x2 $p_li_top
layout::paint locali [expr {min($x1, [lindex $state1_p 0])}] $keeper_li_bottom [expr {$state1_x + $size}] $p_li_top
layout::paint viali $state1_x $t4_via [expr {$state1_x + $size}] [expr {$t4_via + $size}]
layout::paint metal1 [expr {$state1_x - 0.06}] [expr {$t4_via - 0.03}] [expr {$state1_x + $size + 0.06}] [expr {$t4_via + $size + 0.03}]
set state1_via [expr {$state1_x - 0.06}]
lassign $q1_n q1_x1 q1_x2
set q1_x1 [expr {$q1_x1 - 0.02}]
set q1_x2 [expr {$q1_x2 - 0.02}]
set q1_pad [expr {$q1_x2 + 0.25}]
layout::gate_contact $q1_pad [lindex $gate_q1 0] [expr {$q1_pad + $size + 0.05}] \
    [expr {$q1_pad - $li_end}] [expr {$q1_pad + $size + $li_end}]
layout::paint viali $q1_pad $pad_bottom [expr {$q1_pad + $size}] $pad_top
layout::paint metal1 [expr {$q1_pad - 0.03}] [expr {$pad_bottom - 0.06}] \
    [expr {$q1_pad + $size + 0.03}] [lindex $t4 1]
layout::paint metal1 $state1_via [lindex $t4 0] [expr {$q1_pad + $size + 0.03}] [lindex $t4 1]
layout::net_label state1 locali $x1 $pad_bottom $x2 $pad_top

# TRUE RAIL: Q1
set ng1_licon [expr {$x2 + 0.25}]
layout::gate_contact $ng1_licon [lindex $gate_g1 0] [expr {$ng1_licon + $size + 0.05}] \
    [expr {$ng1_licon - $li_end}] [expr {$ng1_licon + $size + $li_end}]
layout::paint locali $q1_x1 [expr {$n_li_top - $size}] $q1_x2 [expr {$p_li_bottom + $size}]
layout::paint locali [expr {$ng1_licon - $li_end}] $pad_bottom $q1_x2 $pad_top
layout::paint viali $q1_x1 $t3_via $q1_x2 [expr {$t3_via + $size}]
layout::paint metal1 [expr {$q1_x1 - 0.06}] [expr {$t3_via - 0.03}] [expr {$q1_x2 + 0.06}] [expr {$t3_via + $size + 0.03}]

# Q0 AND Q1 ON T3
# Each output runs from its column to its NOR2 pad, high over the band vias
# and low under the PMOS-row vias and the D pins. A segment ends 0.12 um
# short of a via whose met1 lies 0.075 um above or below it, and 0.11 um
# short of a pin's via pad, which is 0.09 um above it.
set step 0.12
foreach {x1 x2 level} [list \
    [expr {$q0_x1 - 0.06}] [expr {$enable0_via - $step}] $t3_low \
    [expr {$state0_via + $size + 0.06 + $step}] [expr {$d0_pin - 0.145 - 0.11}] $t3_high \
    [expr {$enable0_via + 0.29 + $step}] [expr {$v0_licon + $size + 0.03}] $t3_low \
    [expr {$v1_licon - 0.03}] [expr {$enable1_via - $step}] $t3_low \
    [expr {$d1_pin + 0.145 + 0.11}] [expr {$state1_via - $step}] $t3_high \
    [expr {$enable1_via + 0.29 + $step}] [expr {$q1_x2 + 0.06}] $t3_low] {
    layout::paint metal1 $x1 [lindex $level 0] $x2 [lindex $level 1]
}

# PINS
layout::pin D1 locali [lindex $d1_riser 0] $pad_bottom [lindex $d1_riser 1] $riser_top input signal
layout::pin D0 locali [lindex $d0_riser 0] $pad_bottom [lindex $d0_riser 1] $riser_top input signal
layout::pin EN locali [lindex $en_riser 0] $pad_bottom [lindex $en_riser 1] $riser_top input signal
layout::pin Q1 locali [lindex $q1_n 0] [expr {$n_bottom - $overhang}] [lindex $q1_n 1] $n_li_top output signal
layout::pin Q0 locali [lindex $q0_n 0] [expr {$n_bottom - $overhang}] [lindex $q0_n 1] $n_li_top output signal
layout::pin V locali [lindex $v_strap 0] $n_li_top [lindex $v_strap 1] $p_li_bottom output signal
layout::power_pins
