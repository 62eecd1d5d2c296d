crlpf switch matrix linearity, rotors and histories driven by the gm-cell's tone current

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

* differential tone current of the gm-cell for 100 mVpp at the pins, with its output resistance
* amplitude is the peak current per side, 0.95 mS x 25 mV at ss_cold
.param amplitude=23.7u
igp vss gp sin(0 {amplitude} 100k 200n)
ign gn vss sin(0 {amplitude} 100k 200n)
rgp gp vcm 200k
rgn gn vcm 200k

xphases vdd vss q0 q1 q2 q3 q4 q5 hq ph0 ph1 ph2 ph3 ph4 ph5 ph0_b ph1_b ph2_b ph3_b ph4_b ph5_b hold hold_b crlpf_phases
xrotorp vdd vss gp h1p h2p h3p h4p vcm ph0 ph1 ph2 ph3 ph4 ph5 ph0_b ph1_b ph2_b ph3_b ph4_b ph5_b crlpf_rotor
xrotorn vdd vss gn h1n h2n h3n h4n vcm ph0 ph1 ph2 ph3 ph4 ph5 ph0_b ph1_b ph2_b ph3_b ph4_b ph5_b crlpf_rotor
xhistp vdd vss h1p h2p h3p h4p vcm hold hold_b crlpf_history
xhistn vdd vss h1n h2n h3n h4n vcm hold hold_b crlpf_history

* tight tolerances, because the harmonics sit 80 to 100 dB below the tone
.options klu bypass=0 reltol=1e-5 vntol=1e-7 abstol=1e-13 chgtol=1e-16
.control
set num_threads=1
save v(h4p) v(h4n) v(gp) v(gn)
tran 50p 12.05u 0 uic
set wr_singlescale
set wr_vecnames
wrdata matrix_tone.txt v(h4p) v(h4n) v(gp) v(gn)
.endc
.end
