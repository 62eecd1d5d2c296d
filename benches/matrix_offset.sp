crlpf switch matrix, history offset from the common mode of g

vdd vdd 0 {vdd}
vddp vddp 0 {vdd}
vss vss 0 0
vcmsrc vcms vss {vdd/2}
rcm vcms vcm 10

* ring from the logic bridges: phase 0 from reset, rotation from 7 ns, hold until 10 ns
vq0 q0s vss pulse({vdd} 0 7n 0.1n 0.1n 24.9n 30n)
vq1 q1s vss pulse(0 {vdd} 7n 0.1n 0.1n 4.9n 30n)
vq2 q2s vss pulse(0 {vdd} 12n 0.1n 0.1n 4.9n 30n)
vq3 q3s vss pulse(0 {vdd} 17n 0.1n 0.1n 4.9n 30n)
vq4 q4s vss pulse(0 {vdd} 22n 0.1n 0.1n 4.9n 30n)
vq5 q5s vss pulse(0 {vdd} 27n 0.1n 0.1n 4.9n 30n)
vhq hqs vss pwl(0 {vdd} 10n {vdd} 10.1n 0)
rq0 q0s q0 200
rq1 q1s q1 200
rq2 q2s q2 200
rq3 q3s q3 200
rq4 q4s q4 200
rq5 q5s q5 200
rhq hqs hq 200

* common-mode loop
* An integrator holds the mean of gp and gn at vcm, as the cmfb holds it at vcmref,
* so each history settles at the offset that the switch charges add. It stands in
* for the gm-cell and cmfb in this design run only.
rsensep gp sense 200k
rsensen gn sense 200k
csense sense vss 0.5p
bint vss integ i = {1e-6 * (v(vcm) - v(sense))}
cint integ vss 100f
rint integ vss 1e12
bcmp vss gp i = {0.5e-3 * v(integ)}
bcmn vss gn i = {0.5e-3 * v(integ)}

xphases vddp vss q0 q1 q2 q3 q4 q5 hq ph0 ph1 ph2 ph3 ph4 ph5 ph0_b ph1_b ph2_b ph3_b ph4_b ph5_b hold hold_b crlpf_phases
xrotorp vdd vss gp h1p h2p h3p h4p vcm ph0 ph1 ph2 ph3 ph4 ph5 ph0_b ph1_b ph2_b ph3_b ph4_b ph5_b crlpf_rotor
xrotorn vdd vss gn h1n h2n h3n h4n vcm ph0 ph1 ph2 ph3 ph4 ph5 ph0_b ph1_b ph2_b ph3_b ph4_b ph5_b crlpf_rotor
xhistp vdd vss h1p h2p h3p h4p vcm hold hold_b crlpf_history
xhistn vdd vss h1n h2n h3n h4n vcm hold hold_b crlpf_history

.options method=gear
.control
set num_threads=1
save v(gp) v(gn) v(h1p) v(h1n) v(vcm) v(vddp) i(vddp)
tran 50p 1.3u

* h1 is read, because it settles first and the later hops add little
meas tran h1p_mean avg v(h1p) from=1.24u to=1.3u
meas tran h1n_mean avg v(h1n) from=1.24u to=1.3u
meas tran vcm_mean avg v(vcm) from=1.24u to=1.3u
meas tran g_mean avg v(gp) from=1.24u to=1.3u
meas tran driver_current avg i(vddp) from=1.0u to=1.3u
meas tran supply avg v(vddp) from=1.0u to=1.3u
let offset_h1_mv = 1000 * ((h1p_mean + h1n_mean) / 2 - vcm_mean)
let offset_g_mv = 1000 * (g_mean - vcm_mean)
let driver_power_mw = -1000 * driver_current * supply
echo "offset_h1_mv = $&offset_h1_mv"
echo "offset_g_mv = $&offset_g_mv"
echo "driver_power_mw = $&driver_power_mw"
.endc
.end
