layout::begin chime_tap_1 1
layout::flatten
layout::frame

# The ptap's psdm is a notch in the nsdm band below it, and nsdm fills the
# rest of the cell, so no two implant areas of a row meet at a corner only.
# The notch ends an implant space below the neighbours' boundary.
set width [rules::get site_width]
set height [rules::get row_height]
set size [rules::get contact_size]
set notch [expr {[rules::get implant_boundary] - [rules::get implant_space]}]
property MASKHINTS_PSDM "0 0 [layout::internal $width] [layout::internal $notch]"
property MASKHINTS_NSDM "0 [layout::internal $notch] [layout::internal $width] [layout::internal $height]"

set margin [rules::get diff_margin]
set column [list [expr {$margin + 0.01}] [expr {$width - $margin - 0.01}]]
lassign $column x1 x2

# PTAP TO VGND
set tap_top [expr {$notch - [rules::get implant_enclosure]}]
set tap_bottom [expr {$tap_top - $size - 2 * [rules::get tap_contact_end]}]
set licon_bottom [expr {$tap_bottom + [rules::get tap_contact_end]}]
layout::paint psubdiff $margin $tap_bottom [expr {$width - $margin}] $tap_top
layout::paint locali $x1 $tap_bottom $x2 $tap_top
layout::paint psubdiffcont $x1 $licon_bottom $x2 [expr {$licon_bottom + $size}]
layout::paint locali $x1 [rules::get rail_contact_bottom] $x2 $tap_bottom
layout::source_stub $column VGND

# NTAP TO VPWR
layout::paint nsubdiff $margin [rules::get pdiff_bottom] [expr {$width - $margin}] [rules::get pdiff_top]
layout::paint locali $x1 [rules::get pdiff_bottom] $x2 [rules::get pdiff_top]
layout::paint nsubdiffcont $x1 1.445 $x2 1.615
layout::source_stub $column VPWR

# PINS
layout::power_pins 0
