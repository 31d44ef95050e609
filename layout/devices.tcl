# DEVICE PLACER
# Returns the device's columns in um: diffusion edges, the li1 strips of
# both end contacts, and the gate.
proc layout::device {type x length width} {
    variable device_index
    set endcap [rules::get poly_endcap]
    set pitch [rules::get contact_pitch]
    set size [rules::get contact_size]
    set inset [expr {($pitch - $size) / 2.0}]

    # A narrow PMOS keeps to the rail side, away from the contact band.
    if {$type eq "nfet"} {
        set diff_bottom [rules::get ndiff_bottom]
        set extra {}
    } else {
        set diff_bottom [expr {[rules::get pdiff_top] - $width}]
        set extra [list dev_sub_type {}]
    }

    layout::box $x [expr {$diff_bottom - $endcap}] $x [expr {$diff_bottom - $endcap}]
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 d[incr device_index] \
        w $width l $length nf 1 m 1 guard 0 topc 0 botc 0 \
        full_metal 0 viasrc 0 viadrn 0 viagate 0 {*}$extra

    set right [expr {$x + 2 * $pitch + $length}]
    return [dict create type $type length $length width $width \
        left $x right $right \
        diff_bottom $diff_bottom diff_top [expr {$diff_bottom + $width}] \
        source [list [expr {$x + $inset}] [expr {$x + $inset + $size}]] \
        drain [list [expr {$right - $inset - $size}] [expr {$right - $inset}]] \
        gate [list [expr {$x + $pitch}] [expr {$x + $pitch + $length}]]]
}

# NMOS AND PMOS ON ONE GATE COLUMN
proc layout::device_pair {x} {
    set length [rules::get gate_length]
    return [list [layout::device nfet $x $length [rules::get nmos_width]] \
        [layout::device pfet $x $length [rules::get pmos_width]]]
}

# SERIES CHAIN
# Neighbours overlap by one contact, so the shared node needs no li1 strap.
# Each entry of sizes is {length width}.
proc layout::chain {type x sizes} {
    set devices {}
    foreach size $sizes {
        lassign $size length width
        set device [layout::device $type $x $length $width]
        lappend devices $device
        set x [expr {[dict get $device right] - [rules::get contact_pitch]}]
    }
    return $devices
}

# Contact columns of a chain, left to right, as li1 x ranges.
proc layout::columns {devices} {
    set columns [list [dict get [lindex $devices 0] source]]
    foreach device $devices {
        lappend columns [dict get $device drain]
    }
    return $columns
}

proc layout::gates {devices} {
    set gates {}
    foreach device $devices {
        lappend gates [dict get $device gate]
    }
    return $gates
}

# GATE STRAP
# Joins a gate's NMOS and PMOS poly across the contact band.
proc layout::gate_strap {gate} {
    lassign $gate x1 x2
    layout::paint poly $x1 [rules::get ndiff_top] $x2 [rules::get pdiff_bottom]
}
