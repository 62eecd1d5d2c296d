crlpf rotating core with current-driven g nodes

vdd vdd 0 {vdd}
vss vss 0 0
vcmsrc vcms vss {vdd/2}
rcm vcms vcm 10

* ring from the logic bridges: phase 0 from reset, rotation from 7 ns, hold until 100 ns
vq0 q0s vss pulse({vdd} 0 7n 0.1n 0.1n 24.9n 30n)
vq1 q1s vss pulse(0 {vdd} 7n 0.1n 0.1n 4.9n 30n)
vq2 q2s vss pulse(0 {vdd} 12n 0.1n 0.1n 4.9n 30n)
vq3 q3s vss pulse(0 {vdd} 17n 0.1n 0.1n 4.9n 30n)
vq4 q4s vss pulse(0 {vdd} 22n 0.1n 0.1n 4.9n 30n)
vq5 q5s vss pulse(0 {vdd} 27n 0.1n 0.1n 4.9n 30n)
vhq hqs vss pwl(0 {vdd} 100n {vdd} 100.1n 0)
rq0 q0s q0 200
rq1 q1s q1 200
rq2 q2s q2 200
rq3 q3s q3 200
rq4 q4s q4 200
rq5 q5s q5 200
rhq hqs hq 200

* differential current step at 150 ns
igp vss gp pwl(0 0 150n 0 150.1n 10u)
ign gn vss pwl(0 0 150n 0 150.1n 10u)

xphases vdd vss q0 q1 q2 q3 q4 q5 hq ph0 ph1 ph2 ph3 ph4 ph5 ph0_b ph1_b ph2_b ph3_b ph4_b ph5_b hold hold_b crlpf_phases
xrotorp vdd vss gp h1p h2p h3p h4p vcm ph0 ph1 ph2 ph3 ph4 ph5 ph0_b ph1_b ph2_b ph3_b ph4_b ph5_b crlpf_rotor
xrotorn vdd vss gn h1n h2n h3n h4n vcm ph0 ph1 ph2 ph3 ph4 ph5 ph0_b ph1_b ph2_b ph3_b ph4_b ph5_b crlpf_rotor
xhistp vdd vss h1p h2p h3p h4p vcm hold hold_b crlpf_history
xhistn vdd vss h1n h2n h3n h4n vcm hold hold_b crlpf_history

* switch on-resistance at mid-rail, one rotor transmission gate
itest rx vcms 1u
xrn rx vdd vcms vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xrp rx vss vcms vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58

.options method=gear
.save v(vcms) v(rx) v(gp) v(gn) v(h1p) v(h1n) v(h2p) v(h2n) v(h3p) v(h3n) v(h4p) v(h4n) v(vcm)
.control
set num_threads=1
op
let ron = (v(vcms) - v(rx)) / 1u
echo "ron_ohm = $&ron"
tran 100p 1400n
set wr_singlescale
set wr_vecnames
wrdata rotor.txt v(gp) v(gn) v(h1p) v(h1n) v(h2p) v(h2n) v(h3p) v(h3n) v(h4p) v(h4n) v(vcm)
.endc
.end
