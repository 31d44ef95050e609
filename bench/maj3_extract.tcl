# The kit's maj3_1 is extracted as signoff extracts our cells, into build/kit,
# so that chime_c2_1 is compared with it on equal terms.
gds read $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
load sky130_fd_sc_hd__maj3_1
select top cell
extract do local
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o sky130_fd_sc_hd__maj3_1.spice
quit -noprompt
