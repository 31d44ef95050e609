* deliberate test netlist: chime_drreg_1 with one EN device shared by both gated branches (ng1 and ng0 joined), which design review row 31 rejects
.subckt chime_drreg_1 D1 D0 EN Q1 Q0 V VGND VPWR VPB VNB

* SHARED ENABLE
XMNEN enable EN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* TRUE RAIL
XMND1 state1 D1 enable VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNG1 state1 Q1 ng1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNGD1 ng1 D1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNGEN1 ng1 EN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPEN1 p1 EN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPD1 state1 D1 p1 VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPK1 state1 Q1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.3
XMNQ1 Q1 state1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPQ1 Q1 state1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15

* FALSE RAIL
XMND0 state0 D0 enable VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNG0 state0 Q0 ng1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNGD0 ng1 D0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPEN0 p0 EN VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPD0 state0 D0 p0 VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPK0 state0 Q0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.3
XMNQ0 Q0 state0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPQ0 Q0 state0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15

* VALIDITY
XMNV1 valid_n Q1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNV0 valid_n Q0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPV1 pv Q1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPV0 valid_n Q0 pv VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMNV V valid_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPV V valid_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
.ends
