crlpf model block run: how much charge each Cr moves in a sharing event, both sides

vdd vdd 0 {vdd}
vss vss 0 0

* vcm as the bias block leaves it during rotation, with its decoupling
vcmsrc vcms vss {vdd/2}
rcm vcms vcm 250
ccm vcm vss 150p

* hold low, so the keepers have let go
vhold holds vss 0
vholdb holdbs vss {vdd}
rhold holds hold 200
rholdb holdbs hold_b 200

* g held at vcm, as a gm-cell without input would hold it
rgp gp vcm 100
rgn gn vcm 100

* Every switch conducts in the operating point, which starts every node at vcm. Phases are
* all off from 0.3 to 20 ns, then phase p conducts in slot p, 5 ns from 20 ns, through the
* 200 Ohm of a driver, with 0.1 ns edges about 0.2 ns apart.
vp0 p0s vss pwl(0 {vdd} 0.2n {vdd} 0.3n 0 20.05n 0 20.15n {vdd} 24.85n {vdd} 24.95n 0)
vb0 b0s vss pwl(0 0 0.2n 0 0.3n {vdd} 20.05n {vdd} 20.15n 0 24.85n 0 24.95n {vdd})
vp1 p1s vss pwl(0 {vdd} 0.2n {vdd} 0.3n 0 25.05n 0 25.15n {vdd} 29.85n {vdd} 29.95n 0)
vb1 b1s vss pwl(0 0 0.2n 0 0.3n {vdd} 25.05n {vdd} 25.15n 0 29.85n 0 29.95n {vdd})
vp2 p2s vss pwl(0 {vdd} 0.2n {vdd} 0.3n 0 30.05n 0 30.15n {vdd} 34.85n {vdd} 34.95n 0)
vb2 b2s vss pwl(0 0 0.2n 0 0.3n {vdd} 30.05n {vdd} 30.15n 0 34.85n 0 34.95n {vdd})
vp3 p3s vss pwl(0 {vdd} 0.2n {vdd} 0.3n 0 35.05n 0 35.15n {vdd} 39.85n {vdd} 39.95n 0)
vb3 b3s vss pwl(0 0 0.2n 0 0.3n {vdd} 35.05n {vdd} 35.15n 0 39.85n 0 39.95n {vdd})
vp4 p4s vss pwl(0 {vdd} 0.2n {vdd} 0.3n 0 40.05n 0 40.15n {vdd} 44.85n {vdd} 44.95n 0)
vb4 b4s vss pwl(0 0 0.2n 0 0.3n {vdd} 40.05n {vdd} 40.15n 0 44.85n 0 44.95n {vdd})
vp5 p5s vss pwl(0 {vdd} 0.2n {vdd} 0.3n 0 45.05n 0 45.15n {vdd} 49.85n {vdd} 49.95n 0)
vb5 b5s vss pwl(0 0 0.2n 0 0.3n {vdd} 45.05n {vdd} 45.15n 0 49.85n 0 49.95n {vdd})
rp0 p0s ph0 200
rp1 p1s ph1 200
rp2 p2s ph2 200
rp3 p3s ph3 200
rp4 p4s ph4 200
rp5 p5s ph5 200
rb0 b0s ph0_b 200
rb1 b1s ph1_b 200
rb2 b2s ph2_b 200
rb3 b3s ph3_b 200
rb4 b4s ph4_b 200
rb5 b5s ph5_b 200

* Charge into the history nodes with every switch off, 80 uA for 6 ns, opposite on the two
* sides and from one history to the next, so that every event shares a large difference.
ih1p vss h1p pwl(0 0 5.5n 0 5.6n 80u 11.5n 80u 11.6n 0)
ih1n vss h1n pwl(0 0 5.5n 0 5.6n -80u 11.5n -80u 11.6n 0)
ih2p vss h2p pwl(0 0 5.5n 0 5.6n -80u 11.5n -80u 11.6n 0)
ih2n vss h2n pwl(0 0 5.5n 0 5.6n 80u 11.5n 80u 11.6n 0)
ih3p vss h3p pwl(0 0 5.5n 0 5.6n 80u 11.5n 80u 11.6n 0)
ih3n vss h3n pwl(0 0 5.5n 0 5.6n -80u 11.5n -80u 11.6n 0)
ih4p vss h4p pwl(0 0 5.5n 0 5.6n -80u 11.5n -80u 11.6n 0)
ih4n vss h4n pwl(0 0 5.5n 0 5.6n 80u 11.5n 80u 11.6n 0)

xrotorp vdd vss gp h1p h2p h3p h4p vcm ph0 ph1 ph2 ph3 ph4 ph5 ph0_b ph1_b ph2_b ph3_b ph4_b ph5_b crlpf_rotor
xrotorn vdd vss gn h1n h2n h3n h4n vcm ph0 ph1 ph2 ph3 ph4 ph5 ph0_b ph1_b ph2_b ph3_b ph4_b ph5_b crlpf_rotor
xhistoryp vdd vss h1p h2p h3p h4p vcm hold hold_b crlpf_history
xhistoryn vdd vss h1n h2n h3n h4n vcm hold hold_b crlpf_history

.options method=gear reltol=1e-4 abstol=1e-13 vntol=1e-7
.save v(h1p) v(h1n) v(h2p) v(h2n) v(h3p) v(h3n) v(h4p) v(h4n) v(xrotorp.cr0) v(xrotorn.cr0) v(xrotorp.cr1) v(xrotorn.cr1) v(xrotorp.cr2) v(xrotorn.cr2) v(xrotorp.cr3) v(xrotorn.cr3) v(xrotorp.cr4) v(xrotorn.cr4) v(xrotorp.cr5) v(xrotorn.cr5)
.control
set num_threads=1
* processor time of this ngspice process, in /proc ticks of 10 ms
set self = ( `exec cat /proc/self/stat` )
set usage = ( `cat /proc/$self[4]/stat` )
let cpu_start = $usage[14] + $usage[15]

tran 10p 50.5n 0 100p
set wr_singlescale
set wr_vecnames
wrdata model_share.txt v(h1p) v(h1n) v(h2p) v(h2n) v(h3p) v(h3n) v(h4p) v(h4n) v(xrotorp.cr0) v(xrotorn.cr0) v(xrotorp.cr1) v(xrotorn.cr1) v(xrotorp.cr2) v(xrotorn.cr2) v(xrotorp.cr3) v(xrotorn.cr3) v(xrotorp.cr4) v(xrotorn.cr4) v(xrotorp.cr5) v(xrotorn.cr5)

set usage = ( `cat /proc/$self[4]/stat` )
let cpu_s = ($usage[14] + $usage[15] - cpu_start) / 100
echo "cpu_s = $&cpu_s"
.endc
.end
