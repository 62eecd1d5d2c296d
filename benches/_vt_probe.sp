transmission gate on-resistance against signal level
vdd vdd 0 {vdd}
vsig sig 0 0.8
vgn gn 0 {vdd}
vgp gp 0 0
xn1 d1 gn sig 0 sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
vd1 d1 sig 1m
xp1 d2 gp sig vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
vd2 d2 sig 1m
xp2 d3 gp sig vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
vd3 d3 sig 1m
.control
dc vsig 0.4 1.2 0.05
let rn = 1m / abs(i(vd1))
let rtg = 1m / abs(i(vd1) + i(vd2))
let rtg30 = 1m / abs(i(vd1) + i(vd3))
let rtg60 = 1m / abs(i(vd1) + 2 * i(vd3))
let rtg90 = 1m / abs(i(vd1) + 3 * i(vd3))
print v(sig) rtg30 rtg60 rtg90
.endc
.end
