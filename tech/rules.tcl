namespace eval rules {
    variable table [dict create]

    # ROW AND SITE
    dict set table row_height 2.04
    dict set table site_width 0.46
    dict set table site_name chime_site

    # RAILS
    dict set table rail_width 0.48

    # Each source column ends its li1 at rail_contact_bottom and lands on an mcon
    # between rail_contact_bottom and rail_contact_top, under a met1 tab that
    # reaches rail_tab_top. A contact centred on the rail would put li1 0.13 um
    # from a drain strip of the mirrored row.
    dict set table rail_contact_bottom 0.095
    dict set table rail_contact_top 0.265
    dict set table rail_tab_top 0.295

    # DIFFUSION BANDS
    dict set table ndiff_bottom 0.235
    dict set table ndiff_top 0.655
    dict set table pdiff_bottom 1.255
    dict set table pdiff_top 1.805
    dict set table nmos_width 0.42
    dict set table pmos_width 0.55

    # GATE CONTACT BAND
    dict set table gate_licon_bottom 0.845
    dict set table gate_licon_top 1.015
    dict set table gate_li_width 0.33
    dict set table gate_poly_width 0.33
    dict set table gate_poly_height 0.27

    # WELL AND IMPLANTS
    # The nwell runs past both side edges, as in the kit's cells, so that a
    # cell at the end of a row still encloses its PMOS by 0.18.
    dict set table nwell_bottom 1.02
    dict set table nwell_overhang 0.19
    dict set table implant_boundary 1.125
    dict set table implant_enclosure 0.125
    dict set table implant_space 0.38
    dict set table tap_contact_end 0.12

    # SIDE MARGINS
    dict set table diff_margin 0.135
    dict set table poly_margin 0.105
    dict set table li_margin 0.085

    # PIN ACCESS
    dict set table pin_x_offset 0.23
    dict set table pin_tracks {0.51 0.85 1.19 1.53}

    # CELL MET2
    # met2 inside a cell runs horizontally on these tracks only and keeps
    # met2_margin inside each side edge, so that a neighbour's met2 in either
    # flip stays 0.14 away. Via1 takes M1M2_PR's enclosures turned along the
    # span, 0.085 in x and 0.055 in y, on both metals.
    dict set table met2_tracks {0.51 1.53}
    dict set table met2_margin 0.07
    dict set table via1_size 0.15
    dict set table via1_end 0.085
    dict set table via1_side 0.055

    # DEVICES
    dict set table gate_length 0.15
    dict set table contact_size 0.17
    dict set table contact_pitch 0.29
    dict set table li_overhang 0.02
    dict set table poly_endcap 0.13

    # KIT RULES THE PROCEDURES LEAN ON
    dict set table met1_contact_end 0.06
    dict set table met1_contact_side 0.03
    dict set table li_contact_end 0.08
    dict set table poly_contact_end 0.08
    dict set table poly_contact_side 0.05
}

proc rules::get {name} {
    variable table
    if {![dict exists $table $name]} {
        error "rules: no value named $name"
    }
    return [dict get $table $name]
}
