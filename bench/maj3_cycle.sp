* sky130_fd_sc_hd__maj3_1 with X fed back to C, delays and energy per cycle into 4 fF

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include sky130_fd_sc_hd__maj3_1.spice
.param vdd=1.8
.temp 25
.options klu reltol=1e-4 trtol=1

VPWR vpwr 0 {vdd}
VGND vgnd 0 0

* INPUTS
* As for chime_c2_1, the second cycle, from 6.9 ns to 12.9 ns, is measured.
VA a 0 PULSE(0 {vdd} 1n 100p 100p 2.9n 6n)
VB b 0 PULSE(0 {vdd} 1n 100p 100p 2.9n 6n)
XC vpwr vgnd vgnd vpwr y y a b sky130_fd_sc_hd__maj3_1
CLOAD y 0 4f
.nodeset v(y)=0

.control
set num_threads=1
tran 1p 13n 0 10p
let supply = v(vpwr)[0]
let half = supply/2
meas tran rise_s trig v(a) val=$&half rise=2 targ v(y) val=$&half rise=2
meas tran fall_s trig v(a) val=$&half fall=2 targ v(y) val=$&half fall=2
meas tran charge integ i(vpwr) from=6.9n to=12.9n
let fall_ps = fall_s*1e12
let rise_ps = rise_s*1e12
let energy_fj = -charge*supply*1e15
echo "maj3_1 cycle: fall_ps $&fall_ps rise_ps $&rise_ps energy_fj $&energy_fj"
.endc
.end
