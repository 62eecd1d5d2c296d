.subckt crlpf_rotor vdd vss g h1 h2 h3 h4 vcm ph0 ph1 ph2 ph3 ph4 ph5 ph0_b ph1_b ph2_b ph3_b ph4_b ph5_b

* cr0, four units each, one instance per unit for mismatch
xc0a cr0 vss sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6 mf=1  $ 0.33 pF unit, 1.7 pF with switch parasitics and wire
xc0b cr0 vss sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6 mf=1
xc0c cr0 vss sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6 mf=1
xc0d cr0 vss sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6 mf=1

* cr1
xc1a cr1 vss sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6 mf=1
xc1b cr1 vss sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6 mf=1
xc1c cr1 vss sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6 mf=1
xc1d cr1 vss sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6 mf=1

* cr2
xc2a cr2 vss sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6 mf=1
xc2b cr2 vss sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6 mf=1
xc2c cr2 vss sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6 mf=1
xc2d cr2 vss sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6 mf=1

* cr3
xc3a cr3 vss sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6 mf=1
xc3b cr3 vss sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6 mf=1
xc3c cr3 vss sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6 mf=1
xc3d cr3 vss sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6 mf=1

* cr4
xc4a cr4 vss sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6 mf=1
xc4b cr4 vss sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6 mf=1
xc4c cr4 vss sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6 mf=1
xc4d cr4 vss sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6 mf=1

* cr5
xc5a cr5 vss sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6 mf=1
xc5b cr5 vss sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6 mf=1
xc5c cr5 vss sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6 mf=1
xc5d cr5 vss sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6 mf=1

* switch matrix, tg(j, position) in phase (position + j) mod 6
* The pmos half of every gate opens first. At g, a small node, the lvt pmos then
* leaves most of its channel charge on cr, so the nmos at g is wider and takes
* back about as much.
xn00 cr0 ph0 g vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 ad=14.5 as=14.5 pd=100.58 ps=100.58  $ 50 um at g, 30 um elsewhere
xp00 cr0 ph0_b g vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ lvt, so that the gate conducts above mid-rail at ss_cold
xn01 cr0 ph1 h1 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ 430 ohm at mid-rail at ss_cold, off above it
xp01 cr0 ph1_b h1 vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ 700 ohm or less from 0.5 to 1.1 v at ss_cold
xn02 cr0 ph2 h2 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xp02 cr0 ph2_b h2 vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
xn03 cr0 ph3 h3 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xp03 cr0 ph3_b h3 vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
xn04 cr0 ph4 h4 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xp04 cr0 ph4_b h4 vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
xn05 cr0 ph5 vcm vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xp05 cr0 ph5_b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58

xn10 cr1 ph1 g vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 ad=14.5 as=14.5 pd=100.58 ps=100.58
xp10 cr1 ph1_b g vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
xn11 cr1 ph2 h1 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xp11 cr1 ph2_b h1 vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
xn12 cr1 ph3 h2 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xp12 cr1 ph3_b h2 vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
xn13 cr1 ph4 h3 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xp13 cr1 ph4_b h3 vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
xn14 cr1 ph5 h4 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xp14 cr1 ph5_b h4 vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
xn15 cr1 ph0 vcm vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xp15 cr1 ph0_b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58

xn20 cr2 ph2 g vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 ad=14.5 as=14.5 pd=100.58 ps=100.58
xp20 cr2 ph2_b g vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
xn21 cr2 ph3 h1 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xp21 cr2 ph3_b h1 vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
xn22 cr2 ph4 h2 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xp22 cr2 ph4_b h2 vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
xn23 cr2 ph5 h3 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xp23 cr2 ph5_b h3 vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
xn24 cr2 ph0 h4 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xp24 cr2 ph0_b h4 vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
xn25 cr2 ph1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xp25 cr2 ph1_b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58

xn30 cr3 ph3 g vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 ad=14.5 as=14.5 pd=100.58 ps=100.58
xp30 cr3 ph3_b g vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
xn31 cr3 ph4 h1 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xp31 cr3 ph4_b h1 vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
xn32 cr3 ph5 h2 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xp32 cr3 ph5_b h2 vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
xn33 cr3 ph0 h3 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xp33 cr3 ph0_b h3 vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
xn34 cr3 ph1 h4 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xp34 cr3 ph1_b h4 vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
xn35 cr3 ph2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xp35 cr3 ph2_b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58

xn40 cr4 ph4 g vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 ad=14.5 as=14.5 pd=100.58 ps=100.58
xp40 cr4 ph4_b g vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
xn41 cr4 ph5 h1 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xp41 cr4 ph5_b h1 vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
xn42 cr4 ph0 h2 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xp42 cr4 ph0_b h2 vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
xn43 cr4 ph1 h3 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xp43 cr4 ph1_b h3 vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
xn44 cr4 ph2 h4 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xp44 cr4 ph2_b h4 vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
xn45 cr4 ph3 vcm vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xp45 cr4 ph3_b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58

xn50 cr5 ph5 g vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 ad=14.5 as=14.5 pd=100.58 ps=100.58
xp50 cr5 ph5_b g vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
xn51 cr5 ph0 h1 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xp51 cr5 ph0_b h1 vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
xn52 cr5 ph1 h2 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xp52 cr5 ph1_b h2 vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
xn53 cr5 ph2 h3 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xp53 cr5 ph2_b h3 vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
xn54 cr5 ph3 h4 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xp54 cr5 ph3_b h4 vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
xn55 cr5 ph4 vcm vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xp55 cr5 ph4_b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
.ends crlpf_rotor
