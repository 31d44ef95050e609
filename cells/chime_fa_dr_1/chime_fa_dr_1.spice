* chime_fa_dr_1 schematic
.subckt chime_fa_dr_1 A1 A0 B1 B0 CI1 CI0 S1 S0 CO1 CO0 VGND VPWR VPB VNB

* J1 = A0 B0 + A1 B1
XMNJ1A j1_n A0 nj1a VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNJ1B nj1a B0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNJ1C j1_n A1 nj1c VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNJ1D nj1c B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPJ1A pj1 A0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPJ1B pj1 B0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPJ1C j1_n A1 pj1 VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPJ1D j1_n B1 pj1 VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15

* J2 = A0 B1 + A1 B0
XMNJ2A j2_n A0 nj2a VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNJ2B nj2a B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNJ2C j2_n A1 nj2c VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNJ2D nj2c B0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPJ2A pj2 A0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPJ2B pj2 B1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPJ2C j2_n A1 pj2 VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPJ2D j2_n B0 pj2 VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15

* J3 = A1 B1
XMNJ3A j3_n A1 nj3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNJ3B nj3 B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPJ3A j3_n A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPJ3B j3_n B1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15

* J4 = A0 B0
XMNJ4A j4_n A0 nj4 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNJ4B nj4 B0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPJ4A j4_n A0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPJ4B j4_n B0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15

* CARRY-IN INVERTERS
XMNC1 ci1_n CI1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPC1 ci1_n CI1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMNC0 ci0_n CI0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPC0 ci0_n CI0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15

* S1 = J1 CI1 + J2 CI0
XMNS1A ns1 j1_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNS1B ns1 ci1_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNS1C S1 j2_n ns1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNS1D S1 ci0_n ns1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPS1A ps1a j1_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPS1B S1 ci1_n ps1a VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPS1C ps1c j2_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPS1D S1 ci0_n ps1c VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15

* S0 = J1 CI0 + J2 CI1
XMNS0A ns0 j1_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNS0B ns0 ci0_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNS0C S0 j2_n ns0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNS0D S0 ci1_n ns0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPS0A ps0a j1_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPS0B S0 ci0_n ps0a VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPS0C ps0c j2_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPS0D S0 ci1_n ps0c VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15

* CO1 = J2 CI1 + J3
XMNC1A nco1 j2_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNC1B nco1 ci1_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNC1C CO1 j3_n nco1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPC1A pco1 j2_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPC1B CO1 ci1_n pco1 VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPC1C CO1 j3_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15

* CO0 = J2 CI0 + J4
XMNC0A nco0 j2_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNC0B nco0 ci0_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNC0C CO0 j4_n nco0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPC0A pco0 j2_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPC0B CO0 ci0_n pco0 VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPC0C CO0 j4_n VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
.ends
