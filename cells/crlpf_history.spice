.subckt crlpf_history vdd vss h1 h2 h3 h4 vcm hold hold_b

* history capacitors, same unit as cr
xch1 h1 vss sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6 mf=129 m=129  $ ch/cr = 27.2 after switch parasitics
xch2 h2 vss sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6 mf=129 m=129
xch3 h3 vss sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6 mf=129 m=129
xch4 h4 vss sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6 mf=129 m=129

* keepers to vcm while hold is high
xn1 h1 hold vcm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 20 ns with ch at tt
xp1 h1 hold_b vcm vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2 h2 hold vcm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp2 h2 hold_b vcm vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn3 h3 hold vcm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp3 h3 hold_b vcm vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn4 h4 hold vcm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp4 h4 hold_b vcm vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* routing from the rotor
cw1 h1 vss 40f  $ wire estimate
cw2 h2 vss 40f  $ wire estimate
cw3 h3 vss 40f  $ wire estimate
cw4 h4 vss 40f  $ wire estimate
cwv vcm vss 60f  $ wire estimate
.ends crlpf_history
