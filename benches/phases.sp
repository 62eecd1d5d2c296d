crlpf phase drivers into two rotor loads

* supplies, the drivers on their own source for power
vdd vdd 0 {vdd}
vddp vddp 0 {vdd}
vss vss 0 0
vmid mid0 vss {vdd/2}
rmid mid0 mid 10
cmid mid vss 1n

* ring pattern as the logic bridges drive it: 100 ps edges, 200 MHz, reload 3 to 0 at 82 ns,
* asynchronous preset at 124.3 ns (q0 rises 0.2 ns before q2 falls), hold to 157 ns
vq0 q0s vss pwl(0.00n {vdd} 7.00n {vdd} 7.10n 0 32.00n 0 32.10n {vdd} 37.00n {vdd} 37.10n 0 62.00n 0 62.10n {vdd} 67.00n {vdd} 67.10n 0 82.00n 0 82.10n {vdd} 87.00n {vdd} 87.10n 0 112.00n 0 112.10n {vdd} 117.00n {vdd} 117.10n 0 124.30n 0 124.40n {vdd} 157.00n {vdd} 157.10n 0 182.00n 0 182.10n {vdd} 187.00n {vdd} 187.10n 0 212.00n 0 212.10n {vdd})
vq1 q1s vss pwl(0.00n 0 7.00n 0 7.10n {vdd} 12.00n {vdd} 12.10n 0 37.00n 0 37.10n {vdd} 42.00n {vdd} 42.10n 0 67.00n 0 67.10n {vdd} 72.00n {vdd} 72.10n 0 87.00n 0 87.10n {vdd} 92.00n {vdd} 92.10n 0 117.00n 0 117.10n {vdd} 122.00n {vdd} 122.10n 0 157.00n 0 157.10n {vdd} 162.00n {vdd} 162.10n 0 187.00n 0 187.10n {vdd} 192.00n {vdd} 192.10n 0)
vq2 q2s vss pwl(0.00n 0 12.00n 0 12.10n {vdd} 17.00n {vdd} 17.10n 0 42.00n 0 42.10n {vdd} 47.00n {vdd} 47.10n 0 72.00n 0 72.10n {vdd} 77.00n {vdd} 77.10n 0 92.00n 0 92.10n {vdd} 97.00n {vdd} 97.10n 0 122.00n 0 122.10n {vdd} 124.50n {vdd} 124.60n 0 162.00n 0 162.10n {vdd} 167.00n {vdd} 167.10n 0 192.00n 0 192.10n {vdd} 197.00n {vdd} 197.10n 0)
vq3 q3s vss pwl(0.00n 0 17.00n 0 17.10n {vdd} 22.00n {vdd} 22.10n 0 47.00n 0 47.10n {vdd} 52.00n {vdd} 52.10n 0 77.00n 0 77.10n {vdd} 82.00n {vdd} 82.10n 0 97.00n 0 97.10n {vdd} 102.00n {vdd} 102.10n 0 167.00n 0 167.10n {vdd} 172.00n {vdd} 172.10n 0 197.00n 0 197.10n {vdd} 202.00n {vdd} 202.10n 0)
vq4 q4s vss pwl(0.00n 0 22.00n 0 22.10n {vdd} 27.00n {vdd} 27.10n 0 52.00n 0 52.10n {vdd} 57.00n {vdd} 57.10n 0 102.00n 0 102.10n {vdd} 107.00n {vdd} 107.10n 0 172.00n 0 172.10n {vdd} 177.00n {vdd} 177.10n 0 202.00n 0 202.10n {vdd} 207.00n {vdd} 207.10n 0)
vq5 q5s vss pwl(0.00n 0 27.00n 0 27.10n {vdd} 32.00n {vdd} 32.10n 0 57.00n 0 57.10n {vdd} 62.00n {vdd} 62.10n 0 107.00n 0 107.10n {vdd} 112.00n {vdd} 112.10n 0 177.00n 0 177.10n {vdd} 182.00n {vdd} 182.10n 0 207.00n 0 207.10n {vdd} 212.00n {vdd} 212.10n 0)
vhq hqs vss pwl(0 {vdd} 20n {vdd} 20.1n 0 124.3n 0 124.4n {vdd} 150n {vdd} 150.1n 0)
rq0 q0s q0 200
rq1 q1s q1 200
rq2 q2s q2 200
rq3 q3s q3 200
rq4 q4s q4 200
rq5 q5s q5 200
rhq hqs hq 200

xphases vddp vss q0 q1 q2 q3 q4 q5 hq ph0 ph1 ph2 ph3 ph4 ph5 ph0_b ph1_b ph2_b ph3_b ph4_b ph5_b hold hold_b crlpf_phases
xrotorp vdd vss mid mid mid mid mid mid ph0 ph1 ph2 ph3 ph4 ph5 ph0_b ph1_b ph2_b ph3_b ph4_b ph5_b crlpf_rotor
xrotorn vdd vss mid mid mid mid mid mid ph0 ph1 ph2 ph3 ph4 ph5 ph0_b ph1_b ph2_b ph3_b ph4_b ph5_b crlpf_rotor
xhistp vdd vss mid mid mid mid mid hold hold_b crlpf_history
xhistn vdd vss mid mid mid mid mid hold hold_b crlpf_history

* switch thresholds at mid-rail, with body effect
vrefg refg vss {vdd/2+0.3}
vrefgb refgb vss {vdd/2-0.3}
xrefn vdd refg mid0 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xrefp vss refgb mid0 vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58

.options method=gear
.control
set num_threads=1
op
let vtn = @m.xrefn.msky130_fd_pr__nfet_01v8_lvt[vth]
let vtp = @m.xrefp.msky130_fd_pr__pfet_01v8_lvt[vth]
echo "vth_n_v = $&vtn"
echo "vth_p_v = $&vtp"
tran 20p 170n
set wr_singlescale
set wr_vecnames
wrdata phases.txt v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph0_b) v(ph1_b) v(ph2_b) v(ph3_b) v(ph4_b) v(ph5_b) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) i(vddp) v(hold) v(hold_b)
.endc
.end
