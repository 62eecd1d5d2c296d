.subckt crlpf_gm vdd vss en inp inn gp gn vbn vbp vcmfb hold hold_b

* enable inverter
xeninvn en_b en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xeninvp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* side p: inp drives gn
* coupling, 2 x 20 pf per gate
* The top plate faces the gate, so the bottom-plate parasitic loads the driven input.
xccnp1 gate_np inp sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xccnp2 gate_np inp sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xccpp1 gate_pp inp sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xccpp2 gate_pp inp sky130_fd_pr__cap_mim_m3_1 w=100 l=100
* rb 2.8 meg at res low, for its noise at ff_hot
xrbnp vbn gate_np vss sky130_fd_pr__res_high_po w=0.35 l=3300
xrbpp vbp gate_pp vss sky130_fd_pr__res_high_po w=0.35 l=3300
* rb bypass, lvt so that it conducts at vbn at ss_cold
* W = 4 leaves less channel charge on the gate than W = 10 when hold falls, and
* still follows the line within the hold at ss_cold.
xbynp_n vbn hold gate_np vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbynp_p vbn hold_b gate_np vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbypp_n vbp hold gate_pp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbypp_p vbp hold_b gate_pp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 252 um2 gate for flicker, 48 uA from the 5:12 mirror
xmnp gn gate_np srcn_p vss sky130_fd_pr__nfet_01v8 w=72 l=3.5 ad=20.88 as=20.88 pd=144.58 ps=144.58
* 1:2 mirror, 39 uA after channel-length modulation, the cm trim adds the rest
xmpp gn gate_pp srcp_p vdd sky130_fd_pr__pfet_01v8 w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58
* common-mode trim, lvt like the ota load to keep vcmfb above the ota tail at ss_cold
xmcp gn vcmfb srcp_p vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
* source switches, 18 to 27 ohm over the corners
xswnp srcn_p en vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xswpp srcp_p en_b vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=0.15 ad=43.5 as=43.5 pd=300.58 ps=300.58

* side n: inn drives gp
xccnn1 gate_nn inn sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xccnn2 gate_nn inn sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xccpn1 gate_pn inn sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xccpn2 gate_pn inn sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xrbnn vbn gate_nn vss sky130_fd_pr__res_high_po w=0.35 l=3300
xrbpn vbp gate_pn vss sky130_fd_pr__res_high_po w=0.35 l=3300
xbynn_n vbn hold gate_nn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbynn_p vbn hold_b gate_nn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbypn_n vbp hold gate_pn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbypn_p vbp hold_b gate_pn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnn gp gate_nn srcn_n vss sky130_fd_pr__nfet_01v8 w=72 l=3.5 ad=20.88 as=20.88 pd=144.58 ps=144.58
xmpn gp gate_pn srcp_n vdd sky130_fd_pr__pfet_01v8 w=60 l=2 ad=17.4 as=17.4 pd=120.58 ps=120.58
xmcn gp vcmfb srcp_n vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xswnn srcn_n en vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xswpn srcp_n en_b vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=0.15 ad=43.5 as=43.5 pd=300.58 ps=300.58

.ends
