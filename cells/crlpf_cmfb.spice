.subckt crlpf_cmfb vdd vss gp gn vcmref vtail vcmfb

* output mean
xrsensep gp sense vss sky130_fd_pr__res_high_po w=0.35 l=205
xrsensen gn sense vss sky130_fd_pr__res_high_po w=0.35 l=205

* input pair, 80 um2 each for offset
xm1 mirror sense tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2 vcmfb vcmref tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* load, 256 um2 each for offset
xm3 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
xm4 vcmfb mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58

* tail, 1:1 with ibias
xm5 tail vtail vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* compensation
* The zero near 1.6 MHz offsets the phase lag of the vcm decoupling at crossover.
xrz vcmfb comp vss sky130_fd_pr__res_high_po w=0.35 l=40
xccomp1 comp vdd sky130_fd_pr__cap_mim_m3_1 w=35 l=35

.ends
