* chime_c2_1 delays and energy per cycle into 4 fF

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include chime_c2_1.spice
.param vdd=1.8
.temp 25
.options klu reltol=1e-4 trtol=1

VPWR vpwr 0 {vdd}
VGND vgnd 0 0

* INPUTS
* Both inputs rise at 1 ns and 7 ns and fall at 4 ns and 10 ns, in 100 ps. The
* second cycle, from 6.9 ns to 12.9 ns, is the one measured.
VA a 0 PULSE(0 {vdd} 1n 100p 100p 2.9n 6n)
VB b 0 PULSE(0 {vdd} 1n 100p 100p 2.9n 6n)
XC a b y vgnd vpwr vpwr vgnd chime_c2_1
CLOAD y 0 4f
.nodeset v(xc.state)={vdd} v(y)=0

.control
set num_threads=1
tran 1p 13n 0 10p
let supply = v(vpwr)[0]
let finish = time[length(time)-1]
let half = supply/2
meas tran rise_s trig v(a) val=$&half rise=2 targ v(y) val=$&half rise=2
meas tran fall_s trig v(a) val=$&half fall=2 targ v(y) val=$&half fall=2
meas tran charge integ i(vpwr) from=6.9n to=12.9n
let rise_ps = rise_s*1e12
let fall_ps = fall_s*1e12
let energy_fj = -charge*supply*1e15
echo "KS_BEGIN"
print supply
print finish
print rise_ps
print fall_ps
print energy_fj
echo "KS_END"
.endc
.end
