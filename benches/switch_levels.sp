crlpf matrix transmission gate, on-resistance against signal level
vdd vdd 0 {vdd}
vsig sig 0 0.8
vgn gn 0 {vdd}
vgp gp 0 0

* nmos and pmos of the matrix, and the lvt pmos of the trial
xn d1 gn sig 0 sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
vn d1 sig 1m
xp d2 gp sig vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
vp d2 sig 1m
xplvt d3 gp sig vdd sky130_fd_pr__pfet_01v8_lvt w=45 l=0.35 ad=13.05 as=13.05 pd=90.58 ps=90.58
vplvt d3 sig 1m

* balanced candidate: lvt pmos of 30 um everywhere, nmos of 50 um at g
xplvt30 d4 gp sig vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
vplvt30 d4 sig 1m
xn50 d5 gn sig 0 sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 ad=14.5 as=14.5 pd=100.58 ps=100.58
vn50 d5 sig 1m

.control
set num_threads=1
dc vsig 0.5 1.1 0.01
let matrix = 1m / abs(i(vn) + i(vp))
let trial = 1m / abs(i(vn) + i(vplvt))
let balanced = 1m / abs(i(vn) + i(vplvt30))
let balanced_g = 1m / abs(i(vn50) + i(vplvt30))
let matrix_max = vecmax(matrix)
let trial_max = vecmax(trial)
let balanced_max = vecmax(balanced)
let balanced_g_max = vecmax(balanced_g)
echo "r_max_matrix_ohm = $&matrix_max"
echo "r_max_lvt_trial_ohm = $&trial_max"
echo "r_max_balanced_ohm = $&balanced_max"
echo "r_max_balanced_g_ohm = $&balanced_g_max"
print v(sig) matrix trial balanced balanced_g > switch_levels.txt
.endc
.end
