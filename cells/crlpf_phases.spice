.subckt crlpf_phase_driver vdd vss q ok_next1 ok_next2 ok_next3 ok_next4 off_prev ph_b_prev ph ph_b ok off

* line sensors
xns off ph vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xps off ph vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ trips high, so the next phase starts early in the fall
xnt on_b ph_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ on_b feeds only the phase-off flags
xpt on_b ph_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* phase off on both lines, for the other phases
xpoka ok on_b ok_m1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpokb ok_m1 ph vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnoka ok on_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnokb ok ph vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* rest: q with the next four phases off
xnraa ra q ra_m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnrab ra_m1 ok_next1 ra_m2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnrac ra_m2 ok_next2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpraa ra q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xprab ra ok_next1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xprac ra ok_next2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnrba rb ok_next3 rb_m1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnrbb rb_m1 ok_next4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xprba rb ok_next3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xprbb rb ok_next4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xprqa rest ra rq_m1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xprqb rq_m1 rb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnrqa rest ra vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnrqb rest rb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnu rest_b rest vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpu rest_b rest vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnv rest_d rest_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpv rest_d rest_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* on once the phase before is off
xnxa up_b off_prev x_m1 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ lvt stack, fast fall of the 150 um pull-up gate
xnxb x_m1 ph_b_prev x_m2 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xnxc x_m2 rest_d vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xpxa up_b off_prev vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpxb up_b ph_b_prev vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpxc up_b rest_d vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ releases the pull-up well before drop rises
xpj ph up_b vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=0.15 ad=43.5 as=43.5 pd=300.58 ps=300.58  $ takes ph to 0.9 vdd at ss_cold within the gap
xpza dn up_b z_m1 vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ wide, so the p line opens about 40 ps after the n line
xpzb z_m1 rest_b vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
xnza dn up_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnzb dn rest_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnl ph_b dn vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58

* off, p line first, then the n line once ph_b is high
xnk keep rest_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ weak, so the p-line nmos is off before keep falls
xpk keep rest_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpl ph_b keep vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ p line opens early in its rise, no speed needed
xnda drop_b ph_b d_m1 vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ lvt, senses ph_b well below the switch level
xndb d_m1 rest_b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpda drop_b ph_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpdb drop_b rest_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xny drop drop_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpy drop drop_b vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ sharp drop, so the n line falls fast through its switch level
xnj ph drop vss vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 ad=14.5 as=14.5 pd=100.58 ps=100.58  $ lvt, stronger at ss_cold
.ends crlpf_phase_driver

.subckt crlpf_phases vdd vss q0 q1 q2 q3 q4 q5 hq ph0 ph1 ph2 ph3 ph4 ph5 ph0_b ph1_b ph2_b ph3_b ph4_b ph5_b hold hold_b

* phase k: on q_k with phases k+1 to k+4 off, once phase k-1 is off
xdriver0 vdd vss q0 ok1 ok2 ok3 ok4 off5 ph5_b ph0 ph0_b ok0 off0 crlpf_phase_driver
xdriver1 vdd vss q1 ok2 ok3 ok4 ok5 off0 ph0_b ph1 ph1_b ok1 off1 crlpf_phase_driver
xdriver2 vdd vss q2 ok3 ok4 ok5 ok0 off1 ph1_b ph2 ph2_b ok2 off2 crlpf_phase_driver
xdriver3 vdd vss q3 ok4 ok5 ok0 ok1 off2 ph2_b ph3 ph3_b ok3 off3 crlpf_phase_driver
xdriver4 vdd vss q4 ok5 ok0 ok1 ok2 off3 ph3_b ph4 ph4_b ok4 off4 crlpf_phase_driver
xdriver5 vdd vss q5 ok0 ok1 ok2 ok3 off4 ph4_b ph5 ph5_b ok5 off5 crlpf_phase_driver

* hold buffers
xnw1 hq_b hq vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpw1 hq_b hq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnw2 hold hq_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpw2 hold hq_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnw3 hq_d hq_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpw3 hq_d hq_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnw4 hold_b hq_d vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpw4 hold_b hq_d vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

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
