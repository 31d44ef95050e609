* C-element write of a 0 into the state node against the keeper PMOS

* SUPPLY
VPWR vpwr 0 {vdd}
VGND vgnd 0 0

* LOAD
.subckt write_load in vgnd vpwr
XN1 out1 in vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 out1 in vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XN2 out2 in vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 out2 in vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XN3 out3 in vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP3 out3 in vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XN4 out4 in vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP4 out4 in vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
.ends

* INPUTS
* Both inputs of a C-element rise together in 100 ps at 1 ns. Each drreg_1
* rail is written by its data input and EN, with the other data input low.
VIN in 0 PWL(0 0 1.0n 0 1.1n {vdd})

* CELLS
Xc2 in in y vgnd vpwr vpwr vgnd chime_c2_1
XLOAD_c2 y vgnd vpwr write_load
Xdr1 in vgnd in q1_dr1 q0_dr1 v_dr1 vgnd vpwr vpwr vgnd chime_drreg_1
XLOAD_dr1 q1_dr1 vgnd vpwr write_load
Xdr0 vgnd in in q1_dr0 q0_dr0 v_dr0 vgnd vpwr vpwr vgnd chime_drreg_1
XLOAD_dr0 q0_dr0 vgnd vpwr write_load

* START STATE
.nodeset v(xc2.state)={vdd} v(xdr1.state1)={vdd} v(xdr0.state0)={vdd}

* FIGURES
* A write that has not switched by 7 ns fails its measure, which voids the run.
.tran 1p 7n 0 10p
.meas tran c2_up trig v(in) val={vdd/2} rise=1 targ v(y) val={vdd/2} rise=1
.meas tran dr1_up trig v(in) val={vdd/2} rise=1 targ v(q1_dr1) val={vdd/2} rise=1
.meas tran dr0_up trig v(in) val={vdd/2} rise=1 targ v(q0_dr0) val={vdd/2} rise=1
.meas tran c2_1_ns param='1e9 * c2_up'
.meas tran drreg_1_ns param='1e9 * max(dr1_up, dr0_up)'
.end
