* chime_c2_1 schematic
.subckt chime_c2_1 A B Y VGND VPWR VPB VNB

* PULL-DOWN STACK
XMNB nn B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNA state A nn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* PULL-UP STACK
XMPB pp B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
XMPA state A pp VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15

* KEEPER
XMNK state Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.5
XMPK state Y VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.5

* OUTPUT INVERTER
XMNY Y state VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPY Y state VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
.ends
