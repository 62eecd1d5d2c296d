.subckt crlpf_phase_driver vdd vss q off_next1 off_next2 off_next3 off_next4 off_prev ph ph_b off

* line sensor
xns off ph vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xps off ph vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ trips high and drives both on stacks of the next phase

* rest: q with the next four phases off
xnra rest_b q r_m1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ q on top, the other inputs settle a phase ahead
xnrb r_m1 off_next1 r_m2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnrc r_m2 off_next2 r_m3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnrd r_m3 off_next3 r_m4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnre r_m4 off_next4 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpra rest_b q vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xprb rest_b off_next1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, only the jumps need them
xprc rest_b off_next2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xprd rest_b off_next3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpre rest_b off_next4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnu rest rest_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpu rest rest_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* on once the phase before is off, both lines from the same two inputs
xnxa up_b off_prev x_m1 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ lvt stack, fast fall of the 150 um pull-up gate
xnxc x_m1 rest vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xpxa up_b off_prev vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpxc up_b rest vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ releases the pull-up well before drop rises
xpj ph up_b vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=0.15 ad=43.5 as=43.5 pd=300.58 ps=300.58  $ takes ph to 0.9 vdd at ss_cold within the gap
xnla ph_b off_prev l_m1 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ one gate less than the ph path, so sized to cross with ph
xnlb l_m1 rest vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58

* off, p line first, then the n line once ph_b is high
xpl ph_b rest vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ shares rest with the ph_b stack, so the two never fight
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
xdriver0 vdd vss q0 off1 off2 off3 off4 off5 ph0 ph0_b off0 crlpf_phase_driver
xdriver1 vdd vss q1 off2 off3 off4 off5 off0 ph1 ph1_b off1 crlpf_phase_driver
xdriver2 vdd vss q2 off3 off4 off5 off0 off1 ph2 ph2_b off2 crlpf_phase_driver
xdriver3 vdd vss q3 off4 off5 off0 off1 off2 ph3 ph3_b off3 crlpf_phase_driver
xdriver4 vdd vss q4 off5 off0 off1 off2 off3 ph4 ph4_b off4 crlpf_phase_driver
xdriver5 vdd vss q5 off0 off1 off2 off3 off4 ph5 ph5_b off5 crlpf_phase_driver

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
