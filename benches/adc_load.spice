.subckt crlpf_adc_load vdd vss in track track_b reset vref

* sampling capacitor, 100 fF with its edge term
xsample top vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* track switch
xtrackn in track top vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 8.9 kohm with the p side at mid-rail at ss_cold, 20 tau in the 20 ns window
xtrackp in track_b top vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ shortest lvt pfet in the kit

* reset switch
xreset top reset vref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends crlpf_adc_load
