.subckt crlpf_history vdd vss h1 h2 h3 h4 vcm hold hold_b

* history capacitors, same unit as cr
xch1 h1 vss sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6 mf=142 m=142  $ ch/cr = 26.3 with the balanced gate extracted at tt, centres the bandwidth between ss_cold and ff_hot
xch2 h2 vss sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6 mf=142 m=142
xch3 h3 vss sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6 mf=142 m=142
xch4 h4 vss sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6 mf=142 m=142

* keeper release, about 300 ns after hold falls
* The keepers hold h1 to h4 until the common mode of g has recovered from the
* boost and the rb bypass turning off at the hold edge. hold rising closes them
* at once through the pmos.
xdlyp slow hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdlyn slowr hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrdly slow slowr vss sky130_fd_pr__res_high_po w=0.35 l=468  $ 434k
xcdly slow vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 1 pf, 300 ns to vdd/2 at tt
xi1n keep_b slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi1p keep_b slow vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xi2n keep keep_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi2p keep keep_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi3n keep_bd keep vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi3p keep_bd keep vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* keepers to vcm
xn1 h1 keep vcm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 20 ns with ch at tt
xp1 h1 keep_bd vcm vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2 h2 keep vcm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp2 h2 keep_bd vcm vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn3 h3 keep vcm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp3 h3 keep_bd vcm vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn4 h4 keep vcm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp4 h4 keep_bd vcm vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* routing from the rotor
cw1 h1 vss 40f  $ wire estimate
cw2 h2 vss 40f  $ wire estimate
cw3 h3 vss 40f  $ wire estimate
cw4 h4 vss 40f  $ wire estimate
cwv vcm vss 60f  $ wire estimate
.ends crlpf_history
