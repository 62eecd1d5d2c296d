.subckt crlpf_adc_load vdd vss in track track_b reset vref

* sampling capacitor, 100 fF with its edge term
xsample top vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* track switch
xtrackn in track top vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrackp in track_b top vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset switch
xreset top reset vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends crlpf_adc_load
