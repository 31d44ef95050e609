* chime_c2_1 schematic
.subckt chime_c2_1 A B Y VGND VPWR VPB VNB

* SERIES STACK
XMNA state A nn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNB nn B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* GATED BRANCH
* The Y device sits next to the state node, so that an input moving while Y
* is low shares no charge with it.
XMNY state Y ng VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNGA ng A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMNGB ng B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* PULL-UP STACK
* The stack is no wider than the keeper. At 0.55 um an input glitched toward
* 0 while the state is held low lifted the state node 43% of VDD at fs 1.60 V
* 100 C; at 0.42 um it lifts it 31%.
XMPA state A pp VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XMPB pp B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* KEEPER
XMPK state Y VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.25

* OUTPUT INVERTER
XMNO Y state VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMPO Y state VPWR VPB sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
.ends
