.subckt crlpf_phases vdd vss q0 q1 q2 q3 q4 q5 hq ph0 ph1 ph2 ph3 ph4 ph5 ph0_b ph1_b ph2_b ph3_b ph4_b ph5_b hold hold_b

* nmos switch off, sensed on the lines
xns0 off0 ph0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xps0 off0 ph0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ trips near 1.1 v, below turn-off
xns1 off1 ph1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xps1 off1 ph1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns2 off2 ph2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xps2 off2 ph2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns3 off3 ph3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xps3 off3 ph3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns4 off4 ph4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xps4 off4 ph4 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns5 off5 ph5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xps5 off5 ph5 vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* phase 0: q0 with switches 1 to 4 off, then switch 5 off
xnr0aa r0a q0 r0a_m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnr0ab r0a_m1 off1 r0a_m2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnr0ac r0a_m2 off2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpr0aa r0a q0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpr0ab r0a off1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpr0ac r0a off2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnr0ba r0b off3 r0b_m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnr0bb r0b_m1 off4 r0b_m2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnr0bc r0b_m2 ph1_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpr0ba r0b off3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpr0bb r0b off4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpr0bc r0b ph1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnr0ca r0c ph2_b r0c_m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnr0cb r0c_m1 ph3_b r0c_m2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnr0cc r0c_m2 ph4_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpr0ca r0c ph2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpr0cb r0c ph3_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpr0cc r0c ph4_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpq0a q0_m1 r0a vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpq0b q0_m2 r0b q0_m1 vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpq0c rest0 r0c q0_m2 vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnq0a rest0 r0a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnq0b rest0 r0b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnq0c rest0 r0c vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnf0a go0_b off5 f0_m1 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ last input on the critical path
xnf0b f0_m1 ph5_b f0_m2 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xnf0c f0_m2 rest0 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xpf0a go0_b off5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpf0b go0_b ph5_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpf0c go0_b rest0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni0 go0 go0_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpi0 go0 go0_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnj0 dr0_b go0 vss vss sky130_fd_pr__nfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpj0 dr0_b go0 vdd vdd sky130_fd_pr__pfet_01v8 w=10.0 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnk0 ph0 dr0_b vss vss sky130_fd_pr__nfet_01v8 w=20.0 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 0.9 pf line
xpk0 ph0 dr0_b vdd vdd sky130_fd_pr__pfet_01v8 w=40.0 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xnb0 dr0 go0_b vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb0 dr0 go0_b vdd vdd sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnc0 ph0_b dr0 vss vss sky130_fd_pr__nfet_01v8 w=20.0 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ one stage ahead of ph, so the pmos opens first
xpc0 ph0_b dr0 vdd vdd sky130_fd_pr__pfet_01v8 w=40.0 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* phase 1: q1 with switches 2 to 5 off, then switch 0 off
xnr1aa r1a q1 r1a_m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnr1ab r1a_m1 off2 r1a_m2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnr1ac r1a_m2 off3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpr1aa r1a q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpr1ab r1a off2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpr1ac r1a off3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnr1ba r1b off4 r1b_m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnr1bb r1b_m1 off5 r1b_m2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnr1bc r1b_m2 ph2_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpr1ba r1b off4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpr1bb r1b off5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpr1bc r1b ph2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnr1ca r1c ph3_b r1c_m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnr1cb r1c_m1 ph4_b r1c_m2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnr1cc r1c_m2 ph5_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpr1ca r1c ph3_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpr1cb r1c ph4_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpr1cc r1c ph5_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpq1a q1_m1 r1a vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpq1b q1_m2 r1b q1_m1 vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpq1c rest1 r1c q1_m2 vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnq1a rest1 r1a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnq1b rest1 r1b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnq1c rest1 r1c vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnf1a go1_b off0 f1_m1 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xnf1b f1_m1 ph0_b f1_m2 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xnf1c f1_m2 rest1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xpf1a go1_b off0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpf1b go1_b ph0_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpf1c go1_b rest1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni1 go1 go1_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpi1 go1 go1_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnj1 dr1_b go1 vss vss sky130_fd_pr__nfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpj1 dr1_b go1 vdd vdd sky130_fd_pr__pfet_01v8 w=10.0 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnk1 ph1 dr1_b vss vss sky130_fd_pr__nfet_01v8 w=20.0 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpk1 ph1 dr1_b vdd vdd sky130_fd_pr__pfet_01v8 w=40.0 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xnb1 dr1 go1_b vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb1 dr1 go1_b vdd vdd sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnc1 ph1_b dr1 vss vss sky130_fd_pr__nfet_01v8 w=20.0 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpc1 ph1_b dr1 vdd vdd sky130_fd_pr__pfet_01v8 w=40.0 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* phase 2: q2 with switches 3 to 0 off, then switch 1 off
xnr2aa r2a q2 r2a_m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnr2ab r2a_m1 off3 r2a_m2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnr2ac r2a_m2 off4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpr2aa r2a q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpr2ab r2a off3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpr2ac r2a off4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnr2ba r2b off5 r2b_m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnr2bb r2b_m1 off0 r2b_m2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnr2bc r2b_m2 ph3_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpr2ba r2b off5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpr2bb r2b off0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpr2bc r2b ph3_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnr2ca r2c ph4_b r2c_m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnr2cb r2c_m1 ph5_b r2c_m2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnr2cc r2c_m2 ph0_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpr2ca r2c ph4_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpr2cb r2c ph5_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpr2cc r2c ph0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpq2a q2_m1 r2a vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpq2b q2_m2 r2b q2_m1 vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpq2c rest2 r2c q2_m2 vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnq2a rest2 r2a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnq2b rest2 r2b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnq2c rest2 r2c vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnf2a go2_b off1 f2_m1 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xnf2b f2_m1 ph1_b f2_m2 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xnf2c f2_m2 rest2 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xpf2a go2_b off1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpf2b go2_b ph1_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpf2c go2_b rest2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni2 go2 go2_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpi2 go2 go2_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnj2 dr2_b go2 vss vss sky130_fd_pr__nfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpj2 dr2_b go2 vdd vdd sky130_fd_pr__pfet_01v8 w=10.0 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnk2 ph2 dr2_b vss vss sky130_fd_pr__nfet_01v8 w=20.0 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpk2 ph2 dr2_b vdd vdd sky130_fd_pr__pfet_01v8 w=40.0 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xnb2 dr2 go2_b vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb2 dr2 go2_b vdd vdd sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnc2 ph2_b dr2 vss vss sky130_fd_pr__nfet_01v8 w=20.0 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpc2 ph2_b dr2 vdd vdd sky130_fd_pr__pfet_01v8 w=40.0 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* phase 3: q3 with switches 4 to 1 off, then switch 2 off
xnr3aa r3a q3 r3a_m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnr3ab r3a_m1 off4 r3a_m2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnr3ac r3a_m2 off5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpr3aa r3a q3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpr3ab r3a off4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpr3ac r3a off5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnr3ba r3b off0 r3b_m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnr3bb r3b_m1 off1 r3b_m2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnr3bc r3b_m2 ph4_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpr3ba r3b off0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpr3bb r3b off1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpr3bc r3b ph4_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnr3ca r3c ph5_b r3c_m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnr3cb r3c_m1 ph0_b r3c_m2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnr3cc r3c_m2 ph1_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpr3ca r3c ph5_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpr3cb r3c ph0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpr3cc r3c ph1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpq3a q3_m1 r3a vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpq3b q3_m2 r3b q3_m1 vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpq3c rest3 r3c q3_m2 vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnq3a rest3 r3a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnq3b rest3 r3b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnq3c rest3 r3c vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnf3a go3_b off2 f3_m1 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xnf3b f3_m1 ph2_b f3_m2 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xnf3c f3_m2 rest3 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xpf3a go3_b off2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpf3b go3_b ph2_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpf3c go3_b rest3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni3 go3 go3_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpi3 go3 go3_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnj3 dr3_b go3 vss vss sky130_fd_pr__nfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpj3 dr3_b go3 vdd vdd sky130_fd_pr__pfet_01v8 w=10.0 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnk3 ph3 dr3_b vss vss sky130_fd_pr__nfet_01v8 w=20.0 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpk3 ph3 dr3_b vdd vdd sky130_fd_pr__pfet_01v8 w=40.0 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xnb3 dr3 go3_b vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb3 dr3 go3_b vdd vdd sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnc3 ph3_b dr3 vss vss sky130_fd_pr__nfet_01v8 w=20.0 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpc3 ph3_b dr3 vdd vdd sky130_fd_pr__pfet_01v8 w=40.0 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* phase 4: q4 with switches 5 to 2 off, then switch 3 off
xnr4aa r4a q4 r4a_m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnr4ab r4a_m1 off5 r4a_m2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnr4ac r4a_m2 off0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpr4aa r4a q4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpr4ab r4a off5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpr4ac r4a off0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnr4ba r4b off1 r4b_m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnr4bb r4b_m1 off2 r4b_m2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnr4bc r4b_m2 ph5_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpr4ba r4b off1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpr4bb r4b off2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpr4bc r4b ph5_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnr4ca r4c ph0_b r4c_m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnr4cb r4c_m1 ph1_b r4c_m2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnr4cc r4c_m2 ph2_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpr4ca r4c ph0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpr4cb r4c ph1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpr4cc r4c ph2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpq4a q4_m1 r4a vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpq4b q4_m2 r4b q4_m1 vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpq4c rest4 r4c q4_m2 vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnq4a rest4 r4a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnq4b rest4 r4b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnq4c rest4 r4c vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnf4a go4_b off3 f4_m1 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xnf4b f4_m1 ph3_b f4_m2 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xnf4c f4_m2 rest4 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xpf4a go4_b off3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpf4b go4_b ph3_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpf4c go4_b rest4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni4 go4 go4_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpi4 go4 go4_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnj4 dr4_b go4 vss vss sky130_fd_pr__nfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpj4 dr4_b go4 vdd vdd sky130_fd_pr__pfet_01v8 w=10.0 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnk4 ph4 dr4_b vss vss sky130_fd_pr__nfet_01v8 w=20.0 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpk4 ph4 dr4_b vdd vdd sky130_fd_pr__pfet_01v8 w=40.0 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xnb4 dr4 go4_b vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb4 dr4 go4_b vdd vdd sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnc4 ph4_b dr4 vss vss sky130_fd_pr__nfet_01v8 w=20.0 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpc4 ph4_b dr4 vdd vdd sky130_fd_pr__pfet_01v8 w=40.0 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* phase 5: q5 with switches 0 to 3 off, then switch 4 off
xnr5aa r5a q5 r5a_m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnr5ab r5a_m1 off0 r5a_m2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnr5ac r5a_m2 off1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpr5aa r5a q5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpr5ab r5a off0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpr5ac r5a off1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnr5ba r5b off2 r5b_m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnr5bb r5b_m1 off3 r5b_m2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnr5bc r5b_m2 ph0_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpr5ba r5b off2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpr5bb r5b off3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpr5bc r5b ph0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnr5ca r5c ph1_b r5c_m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnr5cb r5c_m1 ph2_b r5c_m2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnr5cc r5c_m2 ph3_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpr5ca r5c ph1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpr5cb r5c ph2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpr5cc r5c ph3_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpq5a q5_m1 r5a vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpq5b q5_m2 r5b q5_m1 vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpq5c rest5 r5c q5_m2 vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnq5a rest5 r5a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnq5b rest5 r5b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnq5c rest5 r5c vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnf5a go5_b off4 f5_m1 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xnf5b f5_m1 ph4_b f5_m2 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xnf5c f5_m2 rest5 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xpf5a go5_b off4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpf5b go5_b ph4_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpf5c go5_b rest5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni5 go5 go5_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpi5 go5 go5_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnj5 dr5_b go5 vss vss sky130_fd_pr__nfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpj5 dr5_b go5 vdd vdd sky130_fd_pr__pfet_01v8 w=10.0 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnk5 ph5 dr5_b vss vss sky130_fd_pr__nfet_01v8 w=20.0 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpk5 ph5 dr5_b vdd vdd sky130_fd_pr__pfet_01v8 w=40.0 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xnb5 dr5 go5_b vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb5 dr5 go5_b vdd vdd sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnc5 ph5_b dr5 vss vss sky130_fd_pr__nfet_01v8 w=20.0 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpc5 ph5_b dr5 vdd vdd sky130_fd_pr__pfet_01v8 w=40.0 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* hold buffers
xnh1 hq_b hq vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph1 hq_b hq vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnh2 hold hq_b vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xph2 hold hq_b vdd vdd sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnh3 hq_d hq_b vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xph3 hq_d hq_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnh4 hold_b hq_d vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xph4 hold_b hq_d vdd vdd sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* routing to the two rotors and the hold loads
cw0 ph0 vss 40f  $ wire estimate
cw0b ph0_b vss 40f  $ wire estimate
cw1 ph1 vss 40f  $ wire estimate
cw1b ph1_b vss 40f  $ wire estimate
cw2 ph2 vss 40f  $ wire estimate
cw2b ph2_b vss 40f  $ wire estimate
cw3 ph3 vss 40f  $ wire estimate
cw3b ph3_b vss 40f  $ wire estimate
cw4 ph4 vss 40f  $ wire estimate
cw4b ph4_b vss 40f  $ wire estimate
cw5 ph5 vss 40f  $ wire estimate
cw5b ph5_b vss 40f  $ wire estimate
cwh hold vss 60f  $ wire estimate
cwhb hold_b vss 60f  $ wire estimate
.ends crlpf_phases
