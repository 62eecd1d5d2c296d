crlpf matrix transmission gate, on-resistance against signal level
vdd vdd 0 {vdd}
vsig sig 0 0.8
vgn gn 0 {vdd}
vgp gp 0 0

* nmos of the matrix, the pmos it had first, and the pmos it has now
xn d1 gn sig 0 sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
vn d1 sig 1m
xpfirst d2 gp sig vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
vpfirst d2 sig 1m
xpnow d3 gp sig vdd sky130_fd_pr__pfet_01v8_lvt w=45 l=0.35 ad=13.05 as=13.05 pd=90.58 ps=90.58
vpnow d3 sig 1m

.control
set num_threads=1
dc vsig 0.5 1.1 0.01
let first = 1m / abs(i(vn) + i(vpfirst))
let now = 1m / abs(i(vn) + i(vpnow))
let first_max = vecmax(first)
let now_max = vecmax(now)
echo "r_max_first_ohm = $&first_max"
echo "r_max_now_ohm = $&now_max"
print v(sig) first now > switch_levels.txt
.endc
.end
