* chime_ppg_dr_1 schematic
.subckt chime_ppg_dr_1 A1 A0 B1 B0 Y1 Y0 VGND VPWR VPB VNB

* TRUE RAIL
XMNA1 y1_n A1 n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNB1 n1 B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPA1 y1_n A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPB1 y1_n B1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMNY1 Y1 y1_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPY1 Y1 y1_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15

* FALSE RAIL
* y0_n = !(A0 (B0 + B1) + A1 B0)
XMNA0 y0_n A0 n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNB0 n2 B0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNB1F n2 B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNA1F y0_n A1 n3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNB0F n3 B0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPA0 p2 A0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPB0 p3 B0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPB1F p2 B1 p3 VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPA1F y0_n A1 p2 VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPB0F y0_n B0 p2 VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMNY0 Y0 y0_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPY0 Y0 y0_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
.ends
