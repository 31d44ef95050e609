* fa_dr_1 early-output reset with the carry-in held

* SUPPLY
VPWR vpwr 0 {vdd}
VGND vgnd 0 0

* TIMING
* Both operands are asserted at 1 ns. A starts back to spacer at 3.0 ns and B, the
* later operand, at 3.2 ns, while the carry-in stays asserted until 6 ns.
.param edge=100p

* LOAD
.subckt early_load in vgnd vpwr
XN1 out1 in vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 out1 in vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XN2 out2 in vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 out2 in vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XN3 out3 in vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP3 out3 in vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XN4 out4 in vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP4 out4 in vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
.ends

* CASE A=0 B=0 CI=0
VA0_000 a0_000 0 PULSE(0 {vdd} 0.95n {edge} {edge} 1.95n 100n)
VA1_000 a1_000 0 0
VB0_000 b0_000 0 PULSE(0 {vdd} 0.95n {edge} {edge} 2.15n 100n)
VB1_000 b1_000 0 0
VCI0_000 ci0_000 0 PULSE(0 {vdd} 0.45n {edge} {edge} 5.45n 100n)
VCI1_000 ci1_000 0 0
XDUT_000 a1_000 a0_000 b1_000 b0_000 ci1_000 ci0_000 s1_000 s0_000 co1_000 co0_000 vgnd vpwr vpwr vgnd chime_fa_dr_1
XLOAD_s1_000 s1_000 vgnd vpwr early_load
XLOAD_s0_000 s0_000 vgnd vpwr early_load
XLOAD_co1_000 co1_000 vgnd vpwr early_load
XLOAD_co0_000 co0_000 vgnd vpwr early_load

* CASE A=0 B=0 CI=1
VA0_001 a0_001 0 PULSE(0 {vdd} 0.95n {edge} {edge} 1.95n 100n)
VA1_001 a1_001 0 0
VB0_001 b0_001 0 PULSE(0 {vdd} 0.95n {edge} {edge} 2.15n 100n)
VB1_001 b1_001 0 0
VCI1_001 ci1_001 0 PULSE(0 {vdd} 0.45n {edge} {edge} 5.45n 100n)
VCI0_001 ci0_001 0 0
XDUT_001 a1_001 a0_001 b1_001 b0_001 ci1_001 ci0_001 s1_001 s0_001 co1_001 co0_001 vgnd vpwr vpwr vgnd chime_fa_dr_1
XLOAD_s1_001 s1_001 vgnd vpwr early_load
XLOAD_s0_001 s0_001 vgnd vpwr early_load
XLOAD_co1_001 co1_001 vgnd vpwr early_load
XLOAD_co0_001 co0_001 vgnd vpwr early_load

* CASE A=0 B=1 CI=0
VA0_010 a0_010 0 PULSE(0 {vdd} 0.95n {edge} {edge} 1.95n 100n)
VA1_010 a1_010 0 0
VB1_010 b1_010 0 PULSE(0 {vdd} 0.95n {edge} {edge} 2.15n 100n)
VB0_010 b0_010 0 0
VCI0_010 ci0_010 0 PULSE(0 {vdd} 0.45n {edge} {edge} 5.45n 100n)
VCI1_010 ci1_010 0 0
XDUT_010 a1_010 a0_010 b1_010 b0_010 ci1_010 ci0_010 s1_010 s0_010 co1_010 co0_010 vgnd vpwr vpwr vgnd chime_fa_dr_1
XLOAD_s1_010 s1_010 vgnd vpwr early_load
XLOAD_s0_010 s0_010 vgnd vpwr early_load
XLOAD_co1_010 co1_010 vgnd vpwr early_load
XLOAD_co0_010 co0_010 vgnd vpwr early_load

* CASE A=0 B=1 CI=1
VA0_011 a0_011 0 PULSE(0 {vdd} 0.95n {edge} {edge} 1.95n 100n)
VA1_011 a1_011 0 0
VB1_011 b1_011 0 PULSE(0 {vdd} 0.95n {edge} {edge} 2.15n 100n)
VB0_011 b0_011 0 0
VCI1_011 ci1_011 0 PULSE(0 {vdd} 0.45n {edge} {edge} 5.45n 100n)
VCI0_011 ci0_011 0 0
XDUT_011 a1_011 a0_011 b1_011 b0_011 ci1_011 ci0_011 s1_011 s0_011 co1_011 co0_011 vgnd vpwr vpwr vgnd chime_fa_dr_1
XLOAD_s1_011 s1_011 vgnd vpwr early_load
XLOAD_s0_011 s0_011 vgnd vpwr early_load
XLOAD_co1_011 co1_011 vgnd vpwr early_load
XLOAD_co0_011 co0_011 vgnd vpwr early_load

* CASE A=1 B=0 CI=0
VA1_100 a1_100 0 PULSE(0 {vdd} 0.95n {edge} {edge} 1.95n 100n)
VA0_100 a0_100 0 0
VB0_100 b0_100 0 PULSE(0 {vdd} 0.95n {edge} {edge} 2.15n 100n)
VB1_100 b1_100 0 0
VCI0_100 ci0_100 0 PULSE(0 {vdd} 0.45n {edge} {edge} 5.45n 100n)
VCI1_100 ci1_100 0 0
XDUT_100 a1_100 a0_100 b1_100 b0_100 ci1_100 ci0_100 s1_100 s0_100 co1_100 co0_100 vgnd vpwr vpwr vgnd chime_fa_dr_1
XLOAD_s1_100 s1_100 vgnd vpwr early_load
XLOAD_s0_100 s0_100 vgnd vpwr early_load
XLOAD_co1_100 co1_100 vgnd vpwr early_load
XLOAD_co0_100 co0_100 vgnd vpwr early_load

* CASE A=1 B=0 CI=1
VA1_101 a1_101 0 PULSE(0 {vdd} 0.95n {edge} {edge} 1.95n 100n)
VA0_101 a0_101 0 0
VB0_101 b0_101 0 PULSE(0 {vdd} 0.95n {edge} {edge} 2.15n 100n)
VB1_101 b1_101 0 0
VCI1_101 ci1_101 0 PULSE(0 {vdd} 0.45n {edge} {edge} 5.45n 100n)
VCI0_101 ci0_101 0 0
XDUT_101 a1_101 a0_101 b1_101 b0_101 ci1_101 ci0_101 s1_101 s0_101 co1_101 co0_101 vgnd vpwr vpwr vgnd chime_fa_dr_1
XLOAD_s1_101 s1_101 vgnd vpwr early_load
XLOAD_s0_101 s0_101 vgnd vpwr early_load
XLOAD_co1_101 co1_101 vgnd vpwr early_load
XLOAD_co0_101 co0_101 vgnd vpwr early_load

* CASE A=1 B=1 CI=0
VA1_110 a1_110 0 PULSE(0 {vdd} 0.95n {edge} {edge} 1.95n 100n)
VA0_110 a0_110 0 0
VB1_110 b1_110 0 PULSE(0 {vdd} 0.95n {edge} {edge} 2.15n 100n)
VB0_110 b0_110 0 0
VCI0_110 ci0_110 0 PULSE(0 {vdd} 0.45n {edge} {edge} 5.45n 100n)
VCI1_110 ci1_110 0 0
XDUT_110 a1_110 a0_110 b1_110 b0_110 ci1_110 ci0_110 s1_110 s0_110 co1_110 co0_110 vgnd vpwr vpwr vgnd chime_fa_dr_1
XLOAD_s1_110 s1_110 vgnd vpwr early_load
XLOAD_s0_110 s0_110 vgnd vpwr early_load
XLOAD_co1_110 co1_110 vgnd vpwr early_load
XLOAD_co0_110 co0_110 vgnd vpwr early_load

* CASE A=1 B=1 CI=1
VA1_111 a1_111 0 PULSE(0 {vdd} 0.95n {edge} {edge} 1.95n 100n)
VA0_111 a0_111 0 0
VB1_111 b1_111 0 PULSE(0 {vdd} 0.95n {edge} {edge} 2.15n 100n)
VB0_111 b0_111 0 0
VCI1_111 ci1_111 0 PULSE(0 {vdd} 0.45n {edge} {edge} 5.45n 100n)
VCI0_111 ci0_111 0 0
XDUT_111 a1_111 a0_111 b1_111 b0_111 ci1_111 ci0_111 s1_111 s0_111 co1_111 co0_111 vgnd vpwr vpwr vgnd chime_fa_dr_1
XLOAD_s1_111 s1_111 vgnd vpwr early_load
XLOAD_s0_111 s0_111 vgnd vpwr early_load
XLOAD_co1_111 co1_111 vgnd vpwr early_load
XLOAD_co0_111 co0_111 vgnd vpwr early_load

* RESET TIMES
.tran 1p 8n
.meas tran reset_s0_000 trig v(b0_000) val={vdd/2} fall=1 targ v(s0_000) val={0.1*vdd} fall=1
.meas tran reset_co0_000 trig v(b0_000) val={vdd/2} fall=1 targ v(co0_000) val={0.1*vdd} fall=1
.meas tran reset_s1_001 trig v(b0_001) val={vdd/2} fall=1 targ v(s1_001) val={0.1*vdd} fall=1
.meas tran reset_co0_001 trig v(b0_001) val={vdd/2} fall=1 targ v(co0_001) val={0.1*vdd} fall=1
.meas tran reset_s1_010 trig v(b1_010) val={vdd/2} fall=1 targ v(s1_010) val={0.1*vdd} fall=1
.meas tran reset_co0_010 trig v(b1_010) val={vdd/2} fall=1 targ v(co0_010) val={0.1*vdd} fall=1
.meas tran reset_s0_011 trig v(b1_011) val={vdd/2} fall=1 targ v(s0_011) val={0.1*vdd} fall=1
.meas tran reset_co1_011 trig v(b1_011) val={vdd/2} fall=1 targ v(co1_011) val={0.1*vdd} fall=1
.meas tran reset_s1_100 trig v(b0_100) val={vdd/2} fall=1 targ v(s1_100) val={0.1*vdd} fall=1
.meas tran reset_co0_100 trig v(b0_100) val={vdd/2} fall=1 targ v(co0_100) val={0.1*vdd} fall=1
.meas tran reset_s0_101 trig v(b0_101) val={vdd/2} fall=1 targ v(s0_101) val={0.1*vdd} fall=1
.meas tran reset_co1_101 trig v(b0_101) val={vdd/2} fall=1 targ v(co1_101) val={0.1*vdd} fall=1
.meas tran reset_s0_110 trig v(b1_110) val={vdd/2} fall=1 targ v(s0_110) val={0.1*vdd} fall=1
.meas tran reset_co1_110 trig v(b1_110) val={vdd/2} fall=1 targ v(co1_110) val={0.1*vdd} fall=1
.meas tran reset_s1_111 trig v(b1_111) val={vdd/2} fall=1 targ v(s1_111) val={0.1*vdd} fall=1
.meas tran reset_co1_111 trig v(b1_111) val={vdd/2} fall=1 targ v(co1_111) val={0.1*vdd} fall=1
.meas tran fa_reset_ns param='1e9 * max(max(max(max(reset_s0_000, reset_co0_000), max(reset_s1_001, reset_co0_001)), max(max(reset_s1_010, reset_co0_010), max(reset_s0_011, reset_co1_011))), max(max(max(reset_s1_100, reset_co0_100), max(reset_s0_101, reset_co1_101)), max(max(reset_s0_110, reset_co1_110), max(reset_s1_111, reset_co1_111))))'
.end
