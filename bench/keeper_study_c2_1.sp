* chime_c2_1 keeper study, write and hold of 30 mismatch samples

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include chime_c2_1.spice
.param vdd=1.8
.temp 25
.option seed=1

* The tight tolerances let the solver take long steps between events and still
* place write edges within a picosecond of a 1 ps step cap.
.options klu reltol=1e-4 trtol=1

VPWR vpwr 0 {vdd}
VGND vgnd 0 0

* STIMULUS
* Between hold tests the inputs pass through the pair that agrees with Y, so
* that no change of order is itself a write.
VA a 0 PWL(0 0 1.0n 0 1.1n {vdd} 8.2n {vdd} 8.3n 0 9.8n 0 9.9n {0.4*vdd} 10.8n {0.4*vdd} 10.9n 0
+ 17.0n 0 17.1n {vdd} 24.0n {vdd} 24.1n {0.6*vdd} 25.0n {0.6*vdd} 25.1n {vdd} 30.8n {vdd} 30.9n 0
+ 38.0n 0 38.1n {vdd} 39.0n {vdd} 39.1n 0)
VB b 0 PWL(0 0 2.0n 0 2.1n {0.4*vdd} 3.0n {0.4*vdd} 3.1n 0 8.8n 0 8.9n {vdd} 16.0n {vdd} 16.1n 0
+ 17.0n 0 17.1n {vdd} 23.0n {vdd} 23.1n 0 30.2n 0 30.3n {vdd} 31.8n {vdd} 31.9n {0.6*vdd}
+ 32.8n {0.6*vdd} 32.9n {vdd} 39.0n {vdd} 39.1n 0)

* SAMPLE
.subckt load in vgnd vpwr
XN out in vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP out in vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
.ends

.subckt sample a b y vgnd vpwr
XC a b y vgnd vpwr vpwr vgnd chime_c2_1
XL1 y vgnd vpwr load
XL2 y vgnd vpwr load
XL3 y vgnd vpwr load
XL4 y vgnd vpwr load
.ends

* INSTANCES
* Every device draws its own mismatch, so each instance is one sample.
XS1 a b y1 vgnd vpwr sample
XS2 a b y2 vgnd vpwr sample
XS3 a b y3 vgnd vpwr sample
XS4 a b y4 vgnd vpwr sample
XS5 a b y5 vgnd vpwr sample
XS6 a b y6 vgnd vpwr sample
XS7 a b y7 vgnd vpwr sample
XS8 a b y8 vgnd vpwr sample
XS9 a b y9 vgnd vpwr sample
XS10 a b y10 vgnd vpwr sample
XS11 a b y11 vgnd vpwr sample
XS12 a b y12 vgnd vpwr sample
XS13 a b y13 vgnd vpwr sample
XS14 a b y14 vgnd vpwr sample
XS15 a b y15 vgnd vpwr sample
XS16 a b y16 vgnd vpwr sample
XS17 a b y17 vgnd vpwr sample
XS18 a b y18 vgnd vpwr sample
XS19 a b y19 vgnd vpwr sample
XS20 a b y20 vgnd vpwr sample
XS21 a b y21 vgnd vpwr sample
XS22 a b y22 vgnd vpwr sample
XS23 a b y23 vgnd vpwr sample
XS24 a b y24 vgnd vpwr sample
XS25 a b y25 vgnd vpwr sample
XS26 a b y26 vgnd vpwr sample
XS27 a b y27 vgnd vpwr sample
XS28 a b y28 vgnd vpwr sample
XS29 a b y29 vgnd vpwr sample
XS30 a b y30 vgnd vpwr sample

* START STATE
* Both inputs start low, which leaves one DC solution, and the nodesets point
* the solver at it.
.nodeset v(xs1.xc.state)={vdd} v(y1)=0 v(xs2.xc.state)={vdd} v(y2)=0
.nodeset v(xs3.xc.state)={vdd} v(y3)=0 v(xs4.xc.state)={vdd} v(y4)=0
.nodeset v(xs5.xc.state)={vdd} v(y5)=0 v(xs6.xc.state)={vdd} v(y6)=0
.nodeset v(xs7.xc.state)={vdd} v(y7)=0 v(xs8.xc.state)={vdd} v(y8)=0
.nodeset v(xs9.xc.state)={vdd} v(y9)=0 v(xs10.xc.state)={vdd} v(y10)=0
.nodeset v(xs11.xc.state)={vdd} v(y11)=0 v(xs12.xc.state)={vdd} v(y12)=0
.nodeset v(xs13.xc.state)={vdd} v(y13)=0 v(xs14.xc.state)={vdd} v(y14)=0
.nodeset v(xs15.xc.state)={vdd} v(y15)=0 v(xs16.xc.state)={vdd} v(y16)=0
.nodeset v(xs17.xc.state)={vdd} v(y17)=0 v(xs18.xc.state)={vdd} v(y18)=0
.nodeset v(xs19.xc.state)={vdd} v(y19)=0 v(xs20.xc.state)={vdd} v(y20)=0
.nodeset v(xs21.xc.state)={vdd} v(y21)=0 v(xs22.xc.state)={vdd} v(y22)=0
.nodeset v(xs23.xc.state)={vdd} v(y23)=0 v(xs24.xc.state)={vdd} v(y24)=0
.nodeset v(xs25.xc.state)={vdd} v(y25)=0 v(xs26.xc.state)={vdd} v(y26)=0
.nodeset v(xs27.xc.state)={vdd} v(y27)=0 v(xs28.xc.state)={vdd} v(y28)=0
.nodeset v(xs29.xc.state)={vdd} v(y29)=0 v(xs30.xc.state)={vdd} v(y30)=0

.control
set num_threads=1
tran 1p 45n 0 200p
let supply = v(vpwr)[0]
let finish = time[length(time)-1]
let half = supply/2

* WRITE EDGES
meas tran up_in when v(a)=$&half rise=1 from=16.9n to=17.2n
meas tran down_in when v(a)=$&half fall=1 from=38.9n to=39.2n

foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  * WRITES
  meas tran up_$k when v(y$k)=$&half rise=1 from=17.0n to=23.0n
  meas tran down_$k when v(y$k)=$&half fall=1 from=39.0n to=45.0n

  * HOLDS WITH Y LOW
  meas tran low_a_y_$k max v(y$k) from=2.0n to=8.1n
  meas tran low_a_dip_$k min v(xs{$k}.xc.state) from=2.0n to=8.1n
  meas tran low_a_end_$k find v(xs{$k}.xc.state) at=8.1n
  meas tran low_b_y_$k max v(y$k) from=9.8n to=15.9n
  meas tran low_b_dip_$k min v(xs{$k}.xc.state) from=9.8n to=15.9n
  meas tran low_b_end_$k find v(xs{$k}.xc.state) at=15.9n

  * HOLDS WITH Y HIGH
  meas tran high_a_y_$k min v(y$k) from=24.0n to=30.1n
  meas tran high_a_dip_$k max v(xs{$k}.xc.state) from=24.0n to=30.1n
  meas tran high_a_end_$k find v(xs{$k}.xc.state) at=30.1n
  meas tran high_b_y_$k min v(y$k) from=31.8n to=37.9n
  meas tran high_b_dip_$k max v(xs{$k}.xc.state) from=31.8n to=37.9n
  meas tran high_b_end_$k find v(xs{$k}.xc.state) at=37.9n
end

* RESULTS
echo "KS_BEGIN"
print supply
print finish
print up_in
print down_in
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  print up_$k
  print down_$k
  print low_a_y_$k
  print low_a_dip_$k
  print low_a_end_$k
  print low_b_y_$k
  print low_b_dip_$k
  print low_b_end_$k
  print high_a_y_$k
  print high_a_dip_$k
  print high_a_end_$k
  print high_b_y_$k
  print high_b_dip_$k
  print high_b_end_$k
end
echo "KS_END"
.endc
.end
