# IMPLANTS
# Like every row cell, the tap shows nsdm along its VGND edge and psdm along
# its VPWR edge, so that taps in neighbouring rows never meet at a corner.
# The ptap's psdm notch ends an implant space below the neighbours'
# boundary, and nsdm fills the cell between.
set width [expr {2 * [rules::get site_width]}]
set strip [expr {[rules::get implant_space] / 2.0}]
set height [rules::get row_height]
set notch [expr {[rules::get implant_boundary] - [rules::get implant_space]}]
set upper [expr {$height - $strip}]

layout::begin chime_tap_1 2
layout::flatten
layout::frame \
    [list 0 -$strip $width $strip 0 $notch $width $upper] \
    [list 0 $strip $width $notch 0 $upper $width [expr {$height + $strip}]]

# The taps are wide enough to enclose their licon by 0.12 along x, which a
# one-site tap cannot do inside the notch.
set margin [rules::get diff_margin]
set size [rules::get contact_size]
set enclosure [rules::get implant_enclosure]
set right [expr {$width - $margin}]
set centre [expr {[rules::get site_width] - $size / 2.0}]
set column [list $centre [expr {$centre + $size}]]
set li_left [expr {$centre - [rules::get li_contact_end]}]
set li_right [expr {$centre + $size + [rules::get li_contact_end]}]

# PTAP TO VGND
set tap_bottom [expr {$strip + $enclosure}]
set tap_top [expr {$notch - $enclosure}]
set licon_bottom [expr {($tap_bottom + $tap_top - $size) / 2.0}]
layout::paint psubdiff $margin $tap_bottom $right $tap_top
layout::paint locali $li_left $licon_bottom $li_right [expr {$licon_bottom + $size}]
layout::paint psubdiffcont $centre $licon_bottom [expr {$centre + $size}] [expr {$licon_bottom + $size}]
layout::paint locali $centre [rules::get rail_contact_bottom] [expr {$centre + $size}] $licon_bottom
layout::source_stub $column VGND

# NTAP TO VPWR
set tap_bottom [rules::get pdiff_bottom]
set tap_top [expr {$upper - $enclosure}]
set licon_bottom [expr {($tap_bottom + $tap_top - $size) / 2.0}]
layout::paint nsubdiff $margin $tap_bottom $right $tap_top
layout::paint locali $li_left $licon_bottom $li_right [expr {$licon_bottom + $size}]
layout::paint nsubdiffcont $centre $licon_bottom [expr {$centre + $size}] [expr {$licon_bottom + $size}]
layout::paint locali $centre [expr {$licon_bottom + $size}] [expr {$centre + $size}] \
    [expr {$height - [rules::get rail_contact_bottom]}]
layout::source_stub $column VPWR

# PINS
layout::power_pins 0
