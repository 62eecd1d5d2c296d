.subckt crlpf_bias vdd vss ibias en hold vbn vbp vtail vcm vcmref

* enable and boost logic
xeninvn en_b en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xeninvp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnandn1 boost_b en nand_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnandn2 nand_mid hold vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnandp1 boost_b en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnandp2 boost_b hold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xboostn boost boost_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xboostp boost boost_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input diode
* The diode stays biased in standby, so the sink mirror pulls vbp down as soon
* as en rises instead of after the bench current has charged the mirror gates.
xmin ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ small gate area, charges fast

* ota tail bias, parked in standby
* Four more source fingers raise the ota current fivefold while en and hold are
* high, so the cmfb recovers within the start-up window after the outputs
* overshoot at enable.
xtsrc tsrcd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xtsrcsw vtail en tsrcd vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtsrcb1 tsrcb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xtsrcb2 tsrcb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xtsrcb3 tsrcb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xtsrcb4 tsrcb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xtsrcbsw vtail boost tsrcb vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtdio vtail vtail vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ same as the ota tail
xparkt vtail en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vbp: sink mirror and pmos diode, both 1:1 with ibias
xsink vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpdio pdio vbp vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ same l as the gm pmos
xpdiosw vbp en pdio vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpark_p vbp en_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vbn: pmos source and nmos diode, both 1:1 with ibias
xsrc srcd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xsrcsw vbn en srcd vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xndio vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=30 l=3.5 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ same l as the gm nmos
xpark_n vbn en_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* boost fingers for vbp
* Every pmos finger sits on vdd itself and is switched at its drain. A source
* switch would drop a few mV under the boost current and move vbp when hold falls.
xsinkb1 sinkb ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsinkb2 sinkb ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsinkb3 sinkb ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsinkb4 sinkb ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsinkb5 sinkb ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsinkb6 sinkb ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsinkb7 sinkb ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsinkb8 sinkb ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsinkb9 sinkb ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsinkbsw vbp boost sinkb vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpdiob1 pdiob vbp vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xpdiob2 pdiob vbp vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xpdiob3 pdiob vbp vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xpdiob4 pdiob vbp vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xpdiob5 pdiob vbp vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xpdiob6 pdiob vbp vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xpdiob7 pdiob vbp vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xpdiob8 pdiob vbp vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xpdiob9 pdiob vbp vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xpdiobsw vbp boost pdiob vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* boost fingers for vbn
* lvt drain switches keep the 140 uA fingers in saturation at ss_cold
xsrcb1 srcb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xsrcb2 srcb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xsrcb3 srcb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xsrcb4 srcb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xsrcb5 srcb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xsrcb6 srcb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xsrcb7 srcb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xsrcb8 srcb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xsrcb9 srcb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xsrcbsw vbn boost srcb vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xndiob1 ndiob vbn vss vss sky130_fd_pr__nfet_01v8 w=30 l=3.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xndiob2 ndiob vbn vss vss sky130_fd_pr__nfet_01v8 w=30 l=3.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xndiob3 ndiob vbn vss vss sky130_fd_pr__nfet_01v8 w=30 l=3.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xndiob4 ndiob vbn vss vss sky130_fd_pr__nfet_01v8 w=30 l=3.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xndiob5 ndiob vbn vss vss sky130_fd_pr__nfet_01v8 w=30 l=3.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xndiob6 ndiob vbn vss vss sky130_fd_pr__nfet_01v8 w=30 l=3.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xndiob7 ndiob vbn vss vss sky130_fd_pr__nfet_01v8 w=30 l=3.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xndiob8 ndiob vbn vss vss sky130_fd_pr__nfet_01v8 w=30 l=3.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xndiob9 ndiob vbn vss vss sky130_fd_pr__nfet_01v8 w=30 l=3.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xndiobsw vbn boost ndiob vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* vcm divider, 5k thevenin
* The enable switches of both dividers are scaled with their resistors, so the strong
* and the weak divider share one ratio error and vcm holds when hold falls. The pmos
* switches are 4.2 times wider than the nmos for equal on-resistance at tt.
xvcmswp vcmtop en_b vdd vdd sky130_fd_pr__pfet_01v8 w=68 l=0.15 ad=19.72 as=19.72 pd=136.58 ps=136.58
xrvcmt vcmtop vcm vss sky130_fd_pr__res_high_po w=1.41 l=43.2
xrvcmb vcm vcmbot vss sky130_fd_pr__res_high_po w=1.41 l=43.2
xvcmswn vcmbot en vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* start-up divider, 250 ohm thevenin
xstrswp strtop boost_b vdd vdd sky130_fd_pr__pfet_01v8 w=680 l=0.15 ad=197.2 as=197.2 pd=1360.58 ps=1360.58
xrstrt strtop vcm vss sky130_fd_pr__res_high_po w=5.73 l=7.72
xrstrb vcm strbot vss sky130_fd_pr__res_high_po w=5.73 l=7.72
xstrswn strbot boost vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 ad=46.4 as=46.4 pd=320.58 ps=320.58

* standby keeper
xrkeept vdd vcm vss sky130_fd_pr__res_high_po w=0.35 l=256  $ 250k, 3.6 ua in standby
xrkeepb vcm vss vss sky130_fd_pr__res_high_po w=0.35 l=256

* vcm decoupling, 160 pf
xcvcm1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcvcm2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcvcm3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcvcm4 vcm vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcvcm5 vcm vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcvcm6 vcm vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcvcm7 vcm vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcvcm8 vcm vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* vcmref divider, no signal current
* 705 um2 per resistor for matching
xrefswp reftop en_b vdd vdd sky130_fd_pr__pfet_01v8 w=17 l=0.15 ad=4.93 as=4.93 pd=34.58 ps=34.58
xrreft reftop vcmref vss sky130_fd_pr__res_high_po w=1.41 l=500
xrrefb vcmref refbot vss sky130_fd_pr__res_high_po w=1.41 l=500
xrefswn refbot en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends
