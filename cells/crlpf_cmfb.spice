.subckt crlpf_cmfb vdd vss gp gn h1p h1n vcmref vtail vcmfb

* mean of g and of h1, equal weights
* The matrix switches leave charge on each cr, so the histories settle apart
* from g, by -0.1 mV at ss_cold to +12 mV at ff_hot with the balanced gate, and
* nearly all of it between g and h1. Sensing h1 as well halves that spread. Its
* path has one pole of the filter, near 1.15 MHz, inside the loop.
xrsensep gp sense vss sky130_fd_pr__res_high_po w=0.35 l=205
xrsensen gn sense vss sky130_fd_pr__res_high_po w=0.35 l=205
xrhistp h1p sense vss sky130_fd_pr__res_high_po w=0.35 l=205
xrhistn h1n sense vss sky130_fd_pr__res_high_po w=0.35 l=205

* input pair, 80 um2 each for offset
xm1 mirror sense tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2 vcmfb vcmref tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* load, 256 um2 each for offset
xm3 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
xm4 vcmfb mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58

* tail, five times ibias
* The fivefold current lets the cmfb recover within the start-up window after the
* outputs overshoot at enable. It stays on after hold, because ending it at hold
* fall moved the ota output by some 200 mV.
xm5 tail vtail vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58

* compensation
* Cc of 7.4 pF puts the zero near 0.58 MHz. With 2.5 pF, the pole of rz with some
* 1.5 pF of trim gates nearly cancelled the zero, and the loop had 33 degrees of
* phase margin at tt. With h1 in the sensed mean the crossover lies near
* 1.2 MHz at ss_hot, with 10 pF or 7.4 pF alike.
xrz vcmfb comp vss sky130_fd_pr__res_high_po w=0.35 l=40
xccomp1 comp vdd sky130_fd_pr__cap_mim_m3_1 w=61 l=61

.ends
