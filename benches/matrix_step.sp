crlpf switch matrix at two step amplitudes, rotors and histories driven by the gm-cell current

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

* differential current step at 500 ns, once the keepers have let go, with the gm-cell's output resistance
* current is per side, 0.95 mS x 10 mV for a 20 mV differential input step at ss_cold
.param current=9.5u
igp vss gp pwl(0 0 500n 0 500.1n {current})
ign gn vss pwl(0 0 500n 0 500.1n {current})
rgp gp vcm 200k
rgn gn vcm 200k

xphases vdd vss q0 q1 q2 q3 q4 q5 hq ph0 ph1 ph2 ph3 ph4 ph5 ph0_b ph1_b ph2_b ph3_b ph4_b ph5_b hold hold_b crlpf_phases
xrotorp vdd vss gp h1p h2p h3p h4p vcm ph0 ph1 ph2 ph3 ph4 ph5 ph0_b ph1_b ph2_b ph3_b ph4_b ph5_b crlpf_rotor
xrotorn vdd vss gn h1n h2n h3n h4n vcm ph0 ph1 ph2 ph3 ph4 ph5 ph0_b ph1_b ph2_b ph3_b ph4_b ph5_b crlpf_rotor
xhistp vdd vss h1p h2p h3p h4p vcm hold hold_b crlpf_history
xhistn vdd vss h1n h2n h3n h4n vcm hold hold_b crlpf_history

.options method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(gp) v(gn) v(h1p) v(h1n) v(h2p) v(h2n) v(h3p) v(h3n) v(h4p) v(h4n)
tran 100p 2.05u
wrdata matrix_small.txt v(gp) v(gn) v(h1p) v(h1n) v(h2p) v(h2n) v(h3p) v(h3n) v(h4p) v(h4n)

* 150 mV differential input step
alterparam current=71.25u
reset
tran 100p 2.05u
wrdata matrix_large.txt v(gp) v(gn) v(h1p) v(h1n) v(h2p) v(h2n) v(h3p) v(h3n) v(h4p) v(h4n)
.endc
.end
