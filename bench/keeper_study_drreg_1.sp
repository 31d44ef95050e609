* chime_drreg_1 keeper study, write and hold of both rails in 30 mismatch samples

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include chime_drreg_1.spice
.param vdd=1.8
.temp 25
.option seed=1

* The tight tolerances let the solver take long steps between events and still
* place write edges within a picosecond of a 1 ps step cap.
.options klu reltol=1e-4 trtol=1

VPWR vpwr 0 {vdd}
VGND vgnd 0 0

* STIMULUS
* The true rail is tested first and the false rail from 46 ns, with the same
* sequence shifted. D1 and D0 are never high together, and between hold tests
* the inputs pass through the pair that agrees with Q.
VD1 d1 0 PWL(0 0 1.0n 0 1.1n {vdd} 8.2n {vdd} 8.3n 0 9.8n 0 9.9n {0.4*vdd} 10.8n {0.4*vdd} 10.9n 0
+ 17.0n 0 17.1n {vdd} 24.0n {vdd} 24.1n {0.6*vdd} 25.0n {0.6*vdd} 25.1n {vdd} 30.8n {vdd} 30.9n 0
+ 38.0n 0 38.1n {vdd} 39.0n {vdd} 39.1n 0)
VD0 d0 0 PWL(0 0 47.0n 0 47.1n {vdd} 54.2n {vdd} 54.3n 0 55.8n 0 55.9n {0.4*vdd} 56.8n {0.4*vdd} 56.9n 0
+ 63.0n 0 63.1n {vdd} 70.0n {vdd} 70.1n {0.6*vdd} 71.0n {0.6*vdd} 71.1n {vdd} 76.8n {vdd} 76.9n 0
+ 84.0n 0 84.1n {vdd} 85.0n {vdd} 85.1n 0)
VEN en 0 PWL(0 0 2.0n 0 2.1n {0.4*vdd} 3.0n {0.4*vdd} 3.1n 0 8.8n 0 8.9n {vdd} 16.0n {vdd} 16.1n 0
+ 17.0n 0 17.1n {vdd} 23.0n {vdd} 23.1n 0 30.2n 0 30.3n {vdd} 31.8n {vdd} 31.9n {0.6*vdd}
+ 32.8n {0.6*vdd} 32.9n {vdd} 39.0n {vdd} 39.1n 0
+ 48.0n 0 48.1n {0.4*vdd} 49.0n {0.4*vdd} 49.1n 0 54.8n 0 54.9n {vdd} 62.0n {vdd} 62.1n 0
+ 63.0n 0 63.1n {vdd} 69.0n {vdd} 69.1n 0 76.2n 0 76.3n {vdd} 77.8n {vdd} 77.9n {0.6*vdd}
+ 78.8n {0.6*vdd} 78.9n {vdd} 85.0n {vdd} 85.1n 0)

* SAMPLE
.subckt load in vgnd vpwr
XN out in vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP out in vpwr vpwr sky130_fd_pr__pfet_01v8 w=0.55 l=0.15
.ends

.subckt sample d1 d0 en q1 q0 v vgnd vpwr
XC d1 d0 en q1 q0 v vgnd vpwr vpwr vgnd chime_drreg_1
XL1 q1 vgnd vpwr load
XL2 q1 vgnd vpwr load
XL3 q1 vgnd vpwr load
XL4 q1 vgnd vpwr load
XL5 q0 vgnd vpwr load
XL6 q0 vgnd vpwr load
XL7 q0 vgnd vpwr load
XL8 q0 vgnd vpwr load
.ends

* INSTANCES
* Every device draws its own mismatch, so each instance is one sample.
XS1 d1 d0 en q1_1 q0_1 v_1 vgnd vpwr sample
XS2 d1 d0 en q1_2 q0_2 v_2 vgnd vpwr sample
XS3 d1 d0 en q1_3 q0_3 v_3 vgnd vpwr sample
XS4 d1 d0 en q1_4 q0_4 v_4 vgnd vpwr sample
XS5 d1 d0 en q1_5 q0_5 v_5 vgnd vpwr sample
XS6 d1 d0 en q1_6 q0_6 v_6 vgnd vpwr sample
XS7 d1 d0 en q1_7 q0_7 v_7 vgnd vpwr sample
XS8 d1 d0 en q1_8 q0_8 v_8 vgnd vpwr sample
XS9 d1 d0 en q1_9 q0_9 v_9 vgnd vpwr sample
XS10 d1 d0 en q1_10 q0_10 v_10 vgnd vpwr sample
XS11 d1 d0 en q1_11 q0_11 v_11 vgnd vpwr sample
XS12 d1 d0 en q1_12 q0_12 v_12 vgnd vpwr sample
XS13 d1 d0 en q1_13 q0_13 v_13 vgnd vpwr sample
XS14 d1 d0 en q1_14 q0_14 v_14 vgnd vpwr sample
XS15 d1 d0 en q1_15 q0_15 v_15 vgnd vpwr sample
XS16 d1 d0 en q1_16 q0_16 v_16 vgnd vpwr sample
XS17 d1 d0 en q1_17 q0_17 v_17 vgnd vpwr sample
XS18 d1 d0 en q1_18 q0_18 v_18 vgnd vpwr sample
XS19 d1 d0 en q1_19 q0_19 v_19 vgnd vpwr sample
XS20 d1 d0 en q1_20 q0_20 v_20 vgnd vpwr sample
XS21 d1 d0 en q1_21 q0_21 v_21 vgnd vpwr sample
XS22 d1 d0 en q1_22 q0_22 v_22 vgnd vpwr sample
XS23 d1 d0 en q1_23 q0_23 v_23 vgnd vpwr sample
XS24 d1 d0 en q1_24 q0_24 v_24 vgnd vpwr sample
XS25 d1 d0 en q1_25 q0_25 v_25 vgnd vpwr sample
XS26 d1 d0 en q1_26 q0_26 v_26 vgnd vpwr sample
XS27 d1 d0 en q1_27 q0_27 v_27 vgnd vpwr sample
XS28 d1 d0 en q1_28 q0_28 v_28 vgnd vpwr sample
XS29 d1 d0 en q1_29 q0_29 v_29 vgnd vpwr sample
XS30 d1 d0 en q1_30 q0_30 v_30 vgnd vpwr sample

* START STATE
* All inputs start low, which leaves one DC solution, and the nodesets point
* the solver at it.
.nodeset v(xs1.xc.state1)={vdd} v(xs1.xc.state0)={vdd} v(q1_1)=0 v(q0_1)=0
.nodeset v(xs2.xc.state1)={vdd} v(xs2.xc.state0)={vdd} v(q1_2)=0 v(q0_2)=0
.nodeset v(xs3.xc.state1)={vdd} v(xs3.xc.state0)={vdd} v(q1_3)=0 v(q0_3)=0
.nodeset v(xs4.xc.state1)={vdd} v(xs4.xc.state0)={vdd} v(q1_4)=0 v(q0_4)=0
.nodeset v(xs5.xc.state1)={vdd} v(xs5.xc.state0)={vdd} v(q1_5)=0 v(q0_5)=0
.nodeset v(xs6.xc.state1)={vdd} v(xs6.xc.state0)={vdd} v(q1_6)=0 v(q0_6)=0
.nodeset v(xs7.xc.state1)={vdd} v(xs7.xc.state0)={vdd} v(q1_7)=0 v(q0_7)=0
.nodeset v(xs8.xc.state1)={vdd} v(xs8.xc.state0)={vdd} v(q1_8)=0 v(q0_8)=0
.nodeset v(xs9.xc.state1)={vdd} v(xs9.xc.state0)={vdd} v(q1_9)=0 v(q0_9)=0
.nodeset v(xs10.xc.state1)={vdd} v(xs10.xc.state0)={vdd} v(q1_10)=0 v(q0_10)=0
.nodeset v(xs11.xc.state1)={vdd} v(xs11.xc.state0)={vdd} v(q1_11)=0 v(q0_11)=0
.nodeset v(xs12.xc.state1)={vdd} v(xs12.xc.state0)={vdd} v(q1_12)=0 v(q0_12)=0
.nodeset v(xs13.xc.state1)={vdd} v(xs13.xc.state0)={vdd} v(q1_13)=0 v(q0_13)=0
.nodeset v(xs14.xc.state1)={vdd} v(xs14.xc.state0)={vdd} v(q1_14)=0 v(q0_14)=0
.nodeset v(xs15.xc.state1)={vdd} v(xs15.xc.state0)={vdd} v(q1_15)=0 v(q0_15)=0
.nodeset v(xs16.xc.state1)={vdd} v(xs16.xc.state0)={vdd} v(q1_16)=0 v(q0_16)=0
.nodeset v(xs17.xc.state1)={vdd} v(xs17.xc.state0)={vdd} v(q1_17)=0 v(q0_17)=0
.nodeset v(xs18.xc.state1)={vdd} v(xs18.xc.state0)={vdd} v(q1_18)=0 v(q0_18)=0
.nodeset v(xs19.xc.state1)={vdd} v(xs19.xc.state0)={vdd} v(q1_19)=0 v(q0_19)=0
.nodeset v(xs20.xc.state1)={vdd} v(xs20.xc.state0)={vdd} v(q1_20)=0 v(q0_20)=0
.nodeset v(xs21.xc.state1)={vdd} v(xs21.xc.state0)={vdd} v(q1_21)=0 v(q0_21)=0
.nodeset v(xs22.xc.state1)={vdd} v(xs22.xc.state0)={vdd} v(q1_22)=0 v(q0_22)=0
.nodeset v(xs23.xc.state1)={vdd} v(xs23.xc.state0)={vdd} v(q1_23)=0 v(q0_23)=0
.nodeset v(xs24.xc.state1)={vdd} v(xs24.xc.state0)={vdd} v(q1_24)=0 v(q0_24)=0
.nodeset v(xs25.xc.state1)={vdd} v(xs25.xc.state0)={vdd} v(q1_25)=0 v(q0_25)=0
.nodeset v(xs26.xc.state1)={vdd} v(xs26.xc.state0)={vdd} v(q1_26)=0 v(q0_26)=0
.nodeset v(xs27.xc.state1)={vdd} v(xs27.xc.state0)={vdd} v(q1_27)=0 v(q0_27)=0
.nodeset v(xs28.xc.state1)={vdd} v(xs28.xc.state0)={vdd} v(q1_28)=0 v(q0_28)=0
.nodeset v(xs29.xc.state1)={vdd} v(xs29.xc.state0)={vdd} v(q1_29)=0 v(q0_29)=0
.nodeset v(xs30.xc.state1)={vdd} v(xs30.xc.state0)={vdd} v(q1_30)=0 v(q0_30)=0

.control
set num_threads=1
tran 1p 91n 0 200p
let supply = v(vpwr)[0]
let finish = time[length(time)-1]
let half = supply/2

* WRITE EDGES
meas tran q1_up_in when v(en)=$&half rise=1 from=16.9n to=17.2n
meas tran q1_down_in when v(en)=$&half fall=1 from=38.9n to=39.2n
meas tran q0_up_in when v(en)=$&half rise=1 from=62.9n to=63.2n
meas tran q0_down_in when v(en)=$&half fall=1 from=84.9n to=85.2n

foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  * TRUE RAIL
  meas tran q1_up_$k when v(q1_$k)=$&half rise=1 from=17.0n to=23.0n
  meas tran q1_down_$k when v(q1_$k)=$&half fall=1 from=39.0n to=45.0n
  meas tran q1_low_a_y_$k max v(q1_$k) from=2.0n to=8.1n
  meas tran q1_low_a_dip_$k min v(xs{$k}.xc.state1) from=2.0n to=8.1n
  meas tran q1_low_a_end_$k find v(xs{$k}.xc.state1) at=8.1n
  meas tran q1_low_b_y_$k max v(q1_$k) from=9.8n to=15.9n
  meas tran q1_low_b_dip_$k min v(xs{$k}.xc.state1) from=9.8n to=15.9n
  meas tran q1_low_b_end_$k find v(xs{$k}.xc.state1) at=15.9n
  meas tran q1_high_a_y_$k min v(q1_$k) from=24.0n to=30.1n
  meas tran q1_high_a_dip_$k max v(xs{$k}.xc.state1) from=24.0n to=30.1n
  meas tran q1_high_a_end_$k find v(xs{$k}.xc.state1) at=30.1n
  meas tran q1_high_b_y_$k min v(q1_$k) from=31.8n to=37.9n
  meas tran q1_high_b_dip_$k max v(xs{$k}.xc.state1) from=31.8n to=37.9n
  meas tran q1_high_b_end_$k find v(xs{$k}.xc.state1) at=37.9n

  * FALSE RAIL
  meas tran q0_up_$k when v(q0_$k)=$&half rise=1 from=63.0n to=69.0n
  meas tran q0_down_$k when v(q0_$k)=$&half fall=1 from=85.0n to=91.0n
  meas tran q0_low_a_y_$k max v(q0_$k) from=48.0n to=54.1n
  meas tran q0_low_a_dip_$k min v(xs{$k}.xc.state0) from=48.0n to=54.1n
  meas tran q0_low_a_end_$k find v(xs{$k}.xc.state0) at=54.1n
  meas tran q0_low_b_y_$k max v(q0_$k) from=55.8n to=61.9n
  meas tran q0_low_b_dip_$k min v(xs{$k}.xc.state0) from=55.8n to=61.9n
  meas tran q0_low_b_end_$k find v(xs{$k}.xc.state0) at=61.9n
  meas tran q0_high_a_y_$k min v(q0_$k) from=70.0n to=76.1n
  meas tran q0_high_a_dip_$k max v(xs{$k}.xc.state0) from=70.0n to=76.1n
  meas tran q0_high_a_end_$k find v(xs{$k}.xc.state0) at=76.1n
  meas tran q0_high_b_y_$k min v(q0_$k) from=77.8n to=83.9n
  meas tran q0_high_b_dip_$k max v(xs{$k}.xc.state0) from=77.8n to=83.9n
  meas tran q0_high_b_end_$k find v(xs{$k}.xc.state0) at=83.9n
end

* RESULTS
echo "KS_BEGIN"
print supply
print finish
print q1_up_in
print q1_down_in
print q0_up_in
print q0_down_in
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  print q1_up_$k
  print q1_down_$k
  print q1_low_a_y_$k
  print q1_low_a_dip_$k
  print q1_low_a_end_$k
  print q1_low_b_y_$k
  print q1_low_b_dip_$k
  print q1_low_b_end_$k
  print q1_high_a_y_$k
  print q1_high_a_dip_$k
  print q1_high_a_end_$k
  print q1_high_b_y_$k
  print q1_high_b_dip_$k
  print q1_high_b_end_$k
  print q0_up_$k
  print q0_down_$k
  print q0_low_a_y_$k
  print q0_low_a_dip_$k
  print q0_low_a_end_$k
  print q0_low_b_y_$k
  print q0_low_b_dip_$k
  print q0_low_b_end_$k
  print q0_high_a_y_$k
  print q0_high_a_dip_$k
  print q0_high_a_end_$k
  print q0_high_b_y_$k
  print q0_high_b_dip_$k
  print q0_high_b_end_$k
end
echo "KS_END"
.endc
.end
