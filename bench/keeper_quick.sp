* chime_c2_1 keeper write and hold, schematic level

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include chime_c2_1.spice

.param vdd=1.8
.param glitch=0.4
.temp 25
.options savecurrents=0

VPWR vpwr 0 {vdd}
VGND vgnd 0 0

* LOADS
.subckt kq_inv in out vgnd vpwr
XN out in vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP out in vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
.ends

.subckt kq_dut a b y vgnd vpwr
* The driver maps this line to the cell's ports by name, so a new port order is safe.
XC a b y vgnd vpwr vpwr vgnd chime_c2_1
XL1 y l1 vgnd vpwr kq_inv
XL2 y l2 vgnd vpwr kq_inv
XL3 y l3 vgnd vpwr kq_inv
XL4 y l4 vgnd vpwr kq_inv
.ends

* WRITES
VAW0 aw0 0 PULSE(0 {vdd} 1n 100p 100p 9.9n 100n)
VBW0 bw0 0 PULSE(0 {vdd} 1n 100p 100p 9.9n 100n)
XW0 aw0 bw0 yw0 vgnd vpwr kq_dut
VAW1 aw1 0 PULSE({vdd} 0 1n 100p 100p 9.9n 100n)
VBW1 bw1 0 PULSE({vdd} 0 1n 100p 100p 9.9n 100n)
XW1 aw1 bw1 yw1 vgnd vpwr kq_dut

* HOLDS
VAH1 ah1 0 PULSE(0 {glitch*vdd} 5n 100p 100p 0.9n 100n)
VBH1 bh1 0 PULSE(0 {vdd} 1n 100p 100p 100n 200n)
XH1 ah1 bh1 yh1 vgnd vpwr kq_dut
VAH2 ah2 0 PULSE(0 {vdd} 1n 100p 100p 100n 200n)
VBH2 bh2 0 PULSE(0 {glitch*vdd} 5n 100p 100p 0.9n 100n)
XH2 ah2 bh2 yh2 vgnd vpwr kq_dut
VAH3 ah3 0 PULSE({vdd} {(1-glitch)*vdd} 5n 100p 100p 0.9n 100n)
VBH3 bh3 0 PULSE({vdd} 0 1n 100p 100p 100n 200n)
XH3 ah3 bh3 yh3 vgnd vpwr kq_dut
VAH4 ah4 0 PULSE({vdd} 0 1n 100p 100p 100n 200n)
VBH4 bh4 0 PULSE({vdd} {(1-glitch)*vdd} 5n 100p 100p 0.9n 100n)
XH4 ah4 bh4 yh4 vgnd vpwr kq_dut

* Nodesets: with A = B the DC solution is not unique once a keeper is strong enough to
* hold a ratioed level, and without hints the solver can also land on a nonsense
* point (tens of mA through the models). Guide each copy to its intended start state.
.nodeset v(xw0.xc.state)={vdd} v(yw0)=0 v(xw0.xc.pp)={vdd} v(xw0.xc.nn)=0
.nodeset v(xh1.xc.state)={vdd} v(yh1)=0 v(xh1.xc.pp)={vdd} v(xh1.xc.nn)=0
.nodeset v(xh2.xc.state)={vdd} v(yh2)=0 v(xh2.xc.pp)={vdd} v(xh2.xc.nn)=0
.nodeset v(xw1.xc.state)=0 v(yw1)={vdd} v(xw1.xc.pp)={vdd} v(xw1.xc.nn)=0
.nodeset v(xh3.xc.state)=0 v(yh3)={vdd} v(xh3.xc.pp)={vdd} v(xh3.xc.nn)=0
.nodeset v(xh4.xc.state)=0 v(yh4)={vdd} v(xh4.xc.pp)={vdd} v(xh4.xc.nn)=0

.control
set num_threads=1
tran 1p 17n 0 5p
let vdd = v(vpwr)[0]
let vhalf = vdd/2
* quiescent supply current at 0.5 ns (sanity: a bad DC point shows up as mA)
meas tran iq find i(vpwr) at=0.5n
* write 0 from clean state (xw0, rising edge at 1 ns, 50 % at 1.05 ns)
meas tran w0_ty50 when v(yw0)=$&vhalf rise=1
meas tran w0_y5 find v(yw0) at=6.05n
meas tran w0_s5 find v(xw0.xc.state) at=6.05n
* write 1 from clean state (xw1, falling edge at 1 ns)
meas tran w1_ty50 when v(yw1)=$&vhalf fall=1
meas tran w1_y5 find v(yw1) at=6.05n
meas tran w1_s5 find v(xw1.xc.state) at=6.05n
* second writes (edge 50 % at 11.05 ns), for information
meas tran w1b_ty50 when v(yw0)=$&vhalf fall=1 from=11n
meas tran w1b_y5 find v(yw0) at=16.05n
meas tran w0b_ty50 when v(yw1)=$&vhalf rise=1 from=11n
meas tran w0b_y5 find v(yw1) at=16.05n
* holds: state and Y before the glitch, Y extreme from 4.9 ns to 11.1 ns, state at 11.1 ns
meas tran h1_s0 find v(xh1.xc.state) at=4.9n
meas tran h1_ymax max v(yh1) from=4.9n to=11.1n
meas tran h1_smin min v(xh1.xc.state) from=4.9n to=11.1n
meas tran h1_s5 find v(xh1.xc.state) at=11.1n
meas tran h2_s0 find v(xh2.xc.state) at=4.9n
meas tran h2_ymax max v(yh2) from=4.9n to=11.1n
meas tran h2_smin min v(xh2.xc.state) from=4.9n to=11.1n
meas tran h2_s5 find v(xh2.xc.state) at=11.1n
meas tran h3_s0 find v(xh3.xc.state) at=4.9n
meas tran h3_ymin min v(yh3) from=4.9n to=11.1n
meas tran h3_smax max v(xh3.xc.state) from=4.9n to=11.1n
meas tran h3_s5 find v(xh3.xc.state) at=11.1n
meas tran h4_s0 find v(xh4.xc.state) at=4.9n
meas tran h4_ymin min v(yh4) from=4.9n to=11.1n
meas tran h4_smax max v(xh4.xc.state) from=4.9n to=11.1n
meas tran h4_s5 find v(xh4.xc.state) at=11.1n
echo "KQ_BEGIN"
print vdd
foreach m iq w0_ty50 w0_y5 w0_s5 w1_ty50 w1_y5 w1_s5 w1b_ty50 w1b_y5 w0b_ty50 w0b_y5 h1_s0 h1_ymax h1_smin h1_s5 h2_s0 h2_ymax h2_smin h2_s5 h3_s0 h3_ymin h3_smax h3_s5 h4_s0 h4_ymin h4_smax h4_s5
  print $m
end
echo "KQ_END"
.endc
.end
