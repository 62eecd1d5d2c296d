crlpf rotor: effective Cr of each rotating capacitor and CH of the history side
.include $ROOT/cells/crlpf_history.spice

vdd vdd 0 {vdd}
vss vss 0 0

* vcm as the bias block leaves it during rotation, with its decoupling
vcmsrc vcms vss {vdd/2}
rcm vcms vcm 250
ccm vcm vss 150p

* keepers release the history at 0.5 ns
vhold holds vss pwl(0 {vdd} 0.5n {vdd} 0.6n 0)
vholdb holdbs vss pwl(0 0 0.5n 0 0.6n {vdd})
rhold holds hold 200
rholdb holdbs hold_b 200

* Phases are all off until 15 ns, then phase p conducts in slots p and p + 6 of 5 ns,
* 0.3 ns apart, through the 200 Ohm of a driver.
vp0 p0s vss pwl(0 0 15.15n 0 15.25n {vdd} 19.75n {vdd} 19.85n 0 45.15n 0 45.25n {vdd} 49.75n {vdd} 49.85n 0)
vp1 p1s vss pwl(0 0 20.15n 0 20.25n {vdd} 24.75n {vdd} 24.85n 0 50.15n 0 50.25n {vdd} 54.75n {vdd} 54.85n 0)
vp2 p2s vss pwl(0 0 25.15n 0 25.25n {vdd} 29.75n {vdd} 29.85n 0 55.15n 0 55.25n {vdd} 59.75n {vdd} 59.85n 0)
vp3 p3s vss pwl(0 0 30.15n 0 30.25n {vdd} 34.75n {vdd} 34.85n 0 60.15n 0 60.25n {vdd} 64.75n {vdd} 64.85n 0)
vp4 p4s vss pwl(0 0 35.15n 0 35.25n {vdd} 39.75n {vdd} 39.85n 0 65.15n 0 65.25n {vdd} 69.75n {vdd} 69.85n 0)
vp5 p5s vss pwl(0 0 40.15n 0 40.25n {vdd} 44.75n {vdd} 44.85n 0 70.15n 0 70.25n {vdd} 74.75n {vdd} 74.85n 0)
vb0 b0s vss pwl(0 {vdd} 15.15n {vdd} 15.25n 0 19.75n 0 19.85n {vdd} 45.15n {vdd} 45.25n 0 49.75n 0 49.85n {vdd})
vb1 b1s vss pwl(0 {vdd} 20.15n {vdd} 20.25n 0 24.75n 0 24.85n {vdd} 50.15n {vdd} 50.25n 0 54.75n 0 54.85n {vdd})
vb2 b2s vss pwl(0 {vdd} 25.15n {vdd} 25.25n 0 29.75n 0 29.85n {vdd} 55.15n {vdd} 55.25n 0 59.75n 0 59.85n {vdd})
vb3 b3s vss pwl(0 {vdd} 30.15n {vdd} 30.25n 0 34.75n 0 34.85n {vdd} 60.15n {vdd} 60.25n 0 64.75n 0 64.85n {vdd})
vb4 b4s vss pwl(0 {vdd} 35.15n {vdd} 35.25n 0 39.75n 0 39.85n {vdd} 65.15n {vdd} 65.25n 0 69.75n 0 69.85n {vdd})
vb5 b5s vss pwl(0 {vdd} 40.15n {vdd} 40.25n 0 44.75n 0 44.85n {vdd} 70.15n {vdd} 70.25n 0 74.75n 0 74.85n {vdd})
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

* Charge into g: 20 uA for 1.4 ns with every switch off, then 200 uA in the middle
* of each slot. Each source has 100 kOhm beside it, and the ammeter reads what reaches g.
igoff vss gsrc pulse(0 20u 2n 0.1n 0.1n 1.3n 1)
igrot vss gsrc pulse(0 200u 16.6n 0.1n 0.1n 1.3n 5n)
rgsrc gsrc vcm 100k
vmg gsrc g 0

* charge into each history node, 400 uA for 6 ns with every switch off
ih1 vss h1src pulse(0 400u 5.5n 0.1n 0.1n 5.9n 1)
ih2 vss h2src pulse(0 400u 5.5n 0.1n 0.1n 5.9n 1)
ih3 vss h3src pulse(0 400u 5.5n 0.1n 0.1n 5.9n 1)
ih4 vss h4src pulse(0 400u 5.5n 0.1n 0.1n 5.9n 1)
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
tran 5p 76n 0 10p
set wr_singlescale
set wr_vecnames
wrdata rotor_cr.txt v(g) i(vmg) v(h1) i(vmh1) v(h2) i(vmh2) v(h3) i(vmh3) v(h4) i(vmh4)
.endc
.end
