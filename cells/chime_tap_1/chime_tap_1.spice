* chime_tap_1 schematic
.subckt chime_tap_1 VGND VPWR
.ends
