* C-element hold against a 40% glitch on the input that agrees with the output

* SUPPLY
VPWR vpwr 0 {vdd}
VGND vgnd 0 0

* TIMING
* Every case starts with its inputs low, writes its state by 2.1 ns, glitches
* the agreeing input from 3.0 ns to 4.1 ns (1 ns at half height) and is read
* 5 ns after the glitch, at 9.1 ns. Cases named low hold the output low, high
* hold it high; a and b name the input that stays high.

* LOAD
.subckt hold_load in vgnd vpwr
XN1 out1 in vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 out1 in vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XN2 out2 in vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 out2 in vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XN3 out3 in vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP3 out3 in vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XN4 out4 in vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP4 out4 in vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
.ends

* CHIME_C2_1
VA_LA a_la 0 PWL(0 0 1.0n 0 1.1n {vdd})
VB_LA b_la 0 PWL(0 0 3.0n 0 3.1n {0.4*vdd} 4.0n {0.4*vdd} 4.1n 0)
Xc2_la a_la b_la y_la vgnd vpwr vpwr vgnd chime_c2_1
XLOAD_la y_la vgnd vpwr hold_load

VA_LB a_lb 0 PWL(0 0 3.0n 0 3.1n {0.4*vdd} 4.0n {0.4*vdd} 4.1n 0)
VB_LB b_lb 0 PWL(0 0 1.0n 0 1.1n {vdd})
Xc2_lb a_lb b_lb y_lb vgnd vpwr vpwr vgnd chime_c2_1
XLOAD_lb y_lb vgnd vpwr hold_load

VA_HA a_ha 0 PWL(0 0 1.0n 0 1.1n {vdd} 3.0n {vdd} 3.1n {0.6*vdd} 4.0n {0.6*vdd} 4.1n {vdd})
VB_HA b_ha 0 PWL(0 0 1.0n 0 1.1n {vdd} 2.0n {vdd} 2.1n 0)
Xc2_ha a_ha b_ha y_ha vgnd vpwr vpwr vgnd chime_c2_1
XLOAD_ha y_ha vgnd vpwr hold_load

VA_HB a_hb 0 PWL(0 0 1.0n 0 1.1n {vdd} 2.0n {vdd} 2.1n 0)
VB_HB b_hb 0 PWL(0 0 1.0n 0 1.1n {vdd} 3.0n {vdd} 3.1n {0.6*vdd} 4.0n {0.6*vdd} 4.1n {vdd})
Xc2_hb a_hb b_hb y_hb vgnd vpwr vpwr vgnd chime_c2_1
XLOAD_hb y_hb vgnd vpwr hold_load

* CHIME_DRREG_1
* Each case drives one rail with the other data input low, and its glitch is
* on EN or on the data input, whichever agrees with Q.
VD1_1LA d1_1la 0 PWL(0 0 1.0n 0 1.1n {vdd})
VEN_1LA en_1la 0 PWL(0 0 3.0n 0 3.1n {0.4*vdd} 4.0n {0.4*vdd} 4.1n 0)
Xdr_1la d1_1la vgnd en_1la q1_1la q0_1la v_1la vgnd vpwr vpwr vgnd chime_drreg_1
XLOAD_1la q1_1la vgnd vpwr hold_load

VD1_1LB d1_1lb 0 PWL(0 0 3.0n 0 3.1n {0.4*vdd} 4.0n {0.4*vdd} 4.1n 0)
VEN_1LB en_1lb 0 PWL(0 0 1.0n 0 1.1n {vdd})
Xdr_1lb d1_1lb vgnd en_1lb q1_1lb q0_1lb v_1lb vgnd vpwr vpwr vgnd chime_drreg_1
XLOAD_1lb q1_1lb vgnd vpwr hold_load

VD1_1HA d1_1ha 0 PWL(0 0 1.0n 0 1.1n {vdd} 3.0n {vdd} 3.1n {0.6*vdd} 4.0n {0.6*vdd} 4.1n {vdd})
VEN_1HA en_1ha 0 PWL(0 0 1.0n 0 1.1n {vdd} 2.0n {vdd} 2.1n 0)
Xdr_1ha d1_1ha vgnd en_1ha q1_1ha q0_1ha v_1ha vgnd vpwr vpwr vgnd chime_drreg_1
XLOAD_1ha q1_1ha vgnd vpwr hold_load

VD1_1HB d1_1hb 0 PWL(0 0 1.0n 0 1.1n {vdd} 2.0n {vdd} 2.1n 0)
VEN_1HB en_1hb 0 PWL(0 0 1.0n 0 1.1n {vdd} 3.0n {vdd} 3.1n {0.6*vdd} 4.0n {0.6*vdd} 4.1n {vdd})
Xdr_1hb d1_1hb vgnd en_1hb q1_1hb q0_1hb v_1hb vgnd vpwr vpwr vgnd chime_drreg_1
XLOAD_1hb q1_1hb vgnd vpwr hold_load

VD0_0LA d0_0la 0 PWL(0 0 1.0n 0 1.1n {vdd})
VEN_0LA en_0la 0 PWL(0 0 3.0n 0 3.1n {0.4*vdd} 4.0n {0.4*vdd} 4.1n 0)
Xdr_0la vgnd d0_0la en_0la q1_0la q0_0la v_0la vgnd vpwr vpwr vgnd chime_drreg_1
XLOAD_0la q0_0la vgnd vpwr hold_load

VD0_0LB d0_0lb 0 PWL(0 0 3.0n 0 3.1n {0.4*vdd} 4.0n {0.4*vdd} 4.1n 0)
VEN_0LB en_0lb 0 PWL(0 0 1.0n 0 1.1n {vdd})
Xdr_0lb vgnd d0_0lb en_0lb q1_0lb q0_0lb v_0lb vgnd vpwr vpwr vgnd chime_drreg_1
XLOAD_0lb q0_0lb vgnd vpwr hold_load

VD0_0HA d0_0ha 0 PWL(0 0 1.0n 0 1.1n {vdd} 3.0n {vdd} 3.1n {0.6*vdd} 4.0n {0.6*vdd} 4.1n {vdd})
VEN_0HA en_0ha 0 PWL(0 0 1.0n 0 1.1n {vdd} 2.0n {vdd} 2.1n 0)
Xdr_0ha vgnd d0_0ha en_0ha q1_0ha q0_0ha v_0ha vgnd vpwr vpwr vgnd chime_drreg_1
XLOAD_0ha q0_0ha vgnd vpwr hold_load

VD0_0HB d0_0hb 0 PWL(0 0 1.0n 0 1.1n {vdd} 2.0n {vdd} 2.1n 0)
VEN_0HB en_0hb 0 PWL(0 0 1.0n 0 1.1n {vdd} 3.0n {vdd} 3.1n {0.6*vdd} 4.0n {0.6*vdd} 4.1n {vdd})
Xdr_0hb vgnd d0_0hb en_0hb q1_0hb q0_0hb v_0hb vgnd vpwr vpwr vgnd chime_drreg_1
XLOAD_0hb q0_0hb vgnd vpwr hold_load

* START STATE
* With every input low each state node has one DC solution, high.
.nodeset v(xc2_la.state)={vdd} v(xc2_lb.state)={vdd} v(xc2_ha.state)={vdd} v(xc2_hb.state)={vdd}
.nodeset v(xdr_1la.state1)={vdd} v(xdr_1lb.state1)={vdd} v(xdr_1ha.state1)={vdd} v(xdr_1hb.state1)={vdd}
.nodeset v(xdr_0la.state0)={vdd} v(xdr_0lb.state0)={vdd} v(xdr_0ha.state0)={vdd} v(xdr_0hb.state0)={vdd}

* FIGURES
.tran 1p 9.2n 0 10p
.meas tran supply find v(vpwr) at=0.5n

.meas tran c2_la_y max v(y_la) from=3.0n to=9.1n
.meas tran c2_la_s find v(xc2_la.state) at=9.1n
.meas tran c2_la param='max(c2_la_y, supply - c2_la_s)'
.meas tran c2_lb_y max v(y_lb) from=3.0n to=9.1n
.meas tran c2_lb_s find v(xc2_lb.state) at=9.1n
.meas tran c2_lb param='max(c2_lb_y, supply - c2_lb_s)'
.meas tran c2_ha_y min v(y_ha) from=3.0n to=9.1n
.meas tran c2_ha_s find v(xc2_ha.state) at=9.1n
.meas tran c2_ha param='max(supply - c2_ha_y, c2_ha_s)'
.meas tran c2_hb_y min v(y_hb) from=3.0n to=9.1n
.meas tran c2_hb_s find v(xc2_hb.state) at=9.1n
.meas tran c2_hb param='max(supply - c2_hb_y, c2_hb_s)'
.meas tran c2_1_pct param='100 * max(max(c2_la, c2_lb), max(c2_ha, c2_hb)) / supply'

.meas tran dr_1la_y max v(q1_1la) from=3.0n to=9.1n
.meas tran dr_1la_s find v(xdr_1la.state1) at=9.1n
.meas tran dr_1la param='max(dr_1la_y, supply - dr_1la_s)'
.meas tran dr_1lb_y max v(q1_1lb) from=3.0n to=9.1n
.meas tran dr_1lb_s find v(xdr_1lb.state1) at=9.1n
.meas tran dr_1lb param='max(dr_1lb_y, supply - dr_1lb_s)'
.meas tran dr_1ha_y min v(q1_1ha) from=3.0n to=9.1n
.meas tran dr_1ha_s find v(xdr_1ha.state1) at=9.1n
.meas tran dr_1ha param='max(supply - dr_1ha_y, dr_1ha_s)'
.meas tran dr_1hb_y min v(q1_1hb) from=3.0n to=9.1n
.meas tran dr_1hb_s find v(xdr_1hb.state1) at=9.1n
.meas tran dr_1hb param='max(supply - dr_1hb_y, dr_1hb_s)'
.meas tran dr_0la_y max v(q0_0la) from=3.0n to=9.1n
.meas tran dr_0la_s find v(xdr_0la.state0) at=9.1n
.meas tran dr_0la param='max(dr_0la_y, supply - dr_0la_s)'
.meas tran dr_0lb_y max v(q0_0lb) from=3.0n to=9.1n
.meas tran dr_0lb_s find v(xdr_0lb.state0) at=9.1n
.meas tran dr_0lb param='max(dr_0lb_y, supply - dr_0lb_s)'
.meas tran dr_0ha_y min v(q0_0ha) from=3.0n to=9.1n
.meas tran dr_0ha_s find v(xdr_0ha.state0) at=9.1n
.meas tran dr_0ha param='max(supply - dr_0ha_y, dr_0ha_s)'
.meas tran dr_0hb_y min v(q0_0hb) from=3.0n to=9.1n
.meas tran dr_0hb_s find v(xdr_0hb.state0) at=9.1n
.meas tran dr_0hb param='max(supply - dr_0hb_y, dr_0hb_s)'
.meas tran dr_1 param='max(max(dr_1la, dr_1lb), max(dr_1ha, dr_1hb))'
.meas tran dr_0 param='max(max(dr_0la, dr_0lb), max(dr_0ha, dr_0hb))'
.meas tran drreg_1_pct param='100 * max(dr_1, dr_0) / supply'
.end
