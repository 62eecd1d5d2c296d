crlpf rotor: effective Cr of each rotating capacitor and CH of the history side
.include $ROOT/cells/crlpf_history.spice

vdd vdd 0 {vdd}
vss vss 0 0

* vcm as the bias block leaves it during rotation, with its decoupling
vcmsrc vcms vss {vdd/2}
rcm vcms vcm 250
ccm vcm vss 150p

* keepers off until 20.5 ns while the history is read
* hold starts low, because the keepers let go only some 300 ns after hold falls
vhold holds vss pwl(0 0 20.5n 0 20.6n {vdd})
vholdb holdbs vss pwl(0 {vdd} 20.5n {vdd} 20.6n 0)
rhold holds hold 200
rholdb holdbs hold_b 200

* Every switch conducts in the operating point, which starts every node at vcm. Phases are
* all off from 0.3 to 25 ns, then phase p conducts in slots p and p + 6, through the
* 200 Ohm of a driver, 0.3 ns apart. The slots last 10 ns, twice the filter's phase, so that
* every reading settles at ss_cold, where the matrix NMOS has little overdrive at vcm.
vp0 p0s vss pwl(0 {vdd} 0.2n {vdd} 0.3n 0 25.15n 0 25.25n {vdd} 34.75n {vdd} 34.85n 0 85.15n 0 85.25n {vdd} 94.75n {vdd} 94.85n 0)
vp1 p1s vss pwl(0 {vdd} 0.2n {vdd} 0.3n 0 35.15n 0 35.25n {vdd} 44.75n {vdd} 44.85n 0 95.15n 0 95.25n {vdd} 104.75n {vdd} 104.85n 0)
vp2 p2s vss pwl(0 {vdd} 0.2n {vdd} 0.3n 0 45.15n 0 45.25n {vdd} 54.75n {vdd} 54.85n 0 105.15n 0 105.25n {vdd} 114.75n {vdd} 114.85n 0)
vp3 p3s vss pwl(0 {vdd} 0.2n {vdd} 0.3n 0 55.15n 0 55.25n {vdd} 64.75n {vdd} 64.85n 0 115.15n 0 115.25n {vdd} 124.75n {vdd} 124.85n 0)
vp4 p4s vss pwl(0 {vdd} 0.2n {vdd} 0.3n 0 65.15n 0 65.25n {vdd} 74.75n {vdd} 74.85n 0 125.15n 0 125.25n {vdd} 134.75n {vdd} 134.85n 0)
vp5 p5s vss pwl(0 {vdd} 0.2n {vdd} 0.3n 0 75.15n 0 75.25n {vdd} 84.75n {vdd} 84.85n 0 135.15n 0 135.25n {vdd} 144.75n {vdd} 144.85n 0)
vb0 b0s vss pwl(0 0 0.2n 0 0.3n {vdd} 25.15n {vdd} 25.25n 0 34.75n 0 34.85n {vdd} 85.15n {vdd} 85.25n 0 94.75n 0 94.85n {vdd})
vb1 b1s vss pwl(0 0 0.2n 0 0.3n {vdd} 35.15n {vdd} 35.25n 0 44.75n 0 44.85n {vdd} 95.15n {vdd} 95.25n 0 104.75n 0 104.85n {vdd})
vb2 b2s vss pwl(0 0 0.2n 0 0.3n {vdd} 45.15n {vdd} 45.25n 0 54.75n 0 54.85n {vdd} 105.15n {vdd} 105.25n 0 114.75n 0 114.85n {vdd})
vb3 b3s vss pwl(0 0 0.2n 0 0.3n {vdd} 55.15n {vdd} 55.25n 0 64.75n 0 64.85n {vdd} 115.15n {vdd} 115.25n 0 124.75n 0 124.85n {vdd})
vb4 b4s vss pwl(0 0 0.2n 0 0.3n {vdd} 65.15n {vdd} 65.25n 0 74.75n 0 74.85n {vdd} 125.15n {vdd} 125.25n 0 134.75n 0 134.85n {vdd})
vb5 b5s vss pwl(0 0 0.2n 0 0.3n {vdd} 75.15n {vdd} 75.25n 0 84.75n 0 84.85n {vdd} 135.15n {vdd} 135.25n 0 144.75n 0 144.85n {vdd})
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

* Charge into g: 20 uA for 1.4 ns with every switch off, taken back after the reading, then
* 100 uA for 0.8 ns in each slot, which keeps g within about 50 mV of vcm. Each source has
* 100 kOhm beside it, and the ammeter reads what reaches g.
igoff vss gsrc pwl(0 0 2n 0 2.1n 20u 3.4n 20u 3.5n 0 5n 0 5.1n -20u 6.4n -20u 6.5n 0)
igrot vss gsrc pulse(0 100u 28.2n 0.1n 0.1n 0.7n 10n)
rgsrc gsrc vcm 100k
vmg gsrc g 0

* Charge into each history node, 80 uA for 6 ns with every switch off, then taken back so
* that the rotation starts with the history at vcm.
ih1 vss h1src pwl(0 0 5.5n 0 5.6n 80u 11.5n 80u 11.6n 0 13.5n 0 13.6n -80u 19.5n -80u 19.6n 0)
ih2 vss h2src pwl(0 0 5.5n 0 5.6n 80u 11.5n 80u 11.6n 0 13.5n 0 13.6n -80u 19.5n -80u 19.6n 0)
ih3 vss h3src pwl(0 0 5.5n 0 5.6n 80u 11.5n 80u 11.6n 0 13.5n 0 13.6n -80u 19.5n -80u 19.6n 0)
ih4 vss h4src pwl(0 0 5.5n 0 5.6n 80u 11.5n 80u 11.6n 0 13.5n 0 13.6n -80u 19.5n -80u 19.6n 0)
rh1 h1src vcm 100k
rh2 h2src vcm 100k
rh3 h3src vcm 100k
rh4 h4src vcm 100k
vmh1 h1src h1 0
vmh2 h2src h2 0
vmh3 h3src h3 0
vmh4 h4src h4 0

xrotor vdd vss g h1 h2 h3 h4 vcm ph0 ph1 ph2 ph3 ph4 ph5 ph0_b ph1_b ph2_b ph3_b ph4_b ph5_b crlpf_rotor
xhistory vdd vss h1 h2 h3 h4 vcm hold hold_b crlpf_history

.options method=gear reltol=1e-5 abstol=1e-14 vntol=1e-8
.save v(g) i(vmg) v(h1) v(h2) v(h3) v(h4) i(vmh1) i(vmh2) i(vmh3) i(vmh4)
.control
set num_threads=1
* processor time of this ngspice process, in /proc ticks of 10 ms
set self = ( `exec cat /proc/self/stat` )
set usage = ( `cat /proc/$self[4]/stat` )
let cpu_start = $usage[14] + $usage[15]

tran 10p 146n 0 20p
set wr_singlescale
set wr_vecnames
wrdata rotor_cr.txt v(g) i(vmg) v(h1) i(vmh1) v(h2) i(vmh2) v(h3) i(vmh3) v(h4) i(vmh4)

set usage = ( `cat /proc/$self[4]/stat` )
let cpu_s = ($usage[14] + $usage[15] - cpu_start) / 100
echo "cpu_s = $&cpu_s"
.endc
.end
