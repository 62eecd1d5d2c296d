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

* end of the line boost, about 410 ns after en rises at tt
* vbn and vbp then settle to their running value with the gm-cell gates still
* on them, so the gates keep the running value, and not the boosted one, when
* hold falls. The delay runs from 290 ns (ff_cold, and slow transistors with
* low-corner passives) to 580 ns (ss_hot) in the gm bench. It is short enough
* to leave the lines 380 ns or more to recover from the boost before hold falls
* where the passives are high, and the vbp boost is strong enough to bring vbp
* down from its standby rest within it where they are low.
xslowp slowtop en_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrslow slowtop slow vss sky130_fd_pr__res_high_po w=0.35 l=600  $ 557k
xcslow slow vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 1 pf
xslown slow en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xslowinvn charging slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xslowinvp charging slow vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlinenandn1 lineboost_b boost lineboost_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlinenandn2 lineboost_mid charging vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlinenandp1 lineboost_b boost vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlinenandp2 lineboost_b charging vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlineinvn lineboost lineboost_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlineinvp lineboost lineboost_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* boost gate parking follows lineboost down one and two gate delays later, so
* that no boost gate is parked while its gate switch still conducts
xoffn boost_off lineboost vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoffp boost_off lineboost vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlaten boost_late boost_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlatep boost_late boost_off vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* input diode
* The diode stays biased in standby, so the sink mirror pulls vbp down as soon
* as en rises instead of after the bench current has charged the mirror gates.
xmin ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ small gate area, charges fast

* ota tail bias, parked in standby
* vtail is the gate of the bench-current diode itself, passed by a switch that
* carries no current. Fed from vbp, the tail took the dip of vbp when the boost
* turned off, and a tail boost that ended at hold fall moved the ota output.
* The common mode of g then fell by up to 31 mV and was still 8 mV low 200 ns
* later. It now moves by less than 8 mV and is back within 150 ns.
xtailsw vtail en ibias vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xparkt vtail en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vbp: sink mirror and pmos diode, two units each
* Two units settle the loaded line in about half the time of one after the boost
* ends, and the gm pmos is a 1:1 mirror of the pair.
xsink vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 m=2 mult=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpdio pdio vbp vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=2 m=2 mult=2 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ same l as the gm pmos
xpdiosw vbp en pdio vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpark_p vbp en_b ibias vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ standby rest on ibias, see vbn

* vbpsrc: gate line of the vbn sources, one unit
* A light copy of vbp, so that vbn does not wait for the loaded vbp line to
* settle before it settles itself. Half a unit (w = 8 and 15) set vbn 1.9 mV low.
xsinksrc vbpsrc ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpdiosrc pdiosrc vbpsrc vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xpdiosrcsw vbpsrc en pdiosrc vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpark_src vbpsrc en_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vbn: pmos source and nmos diode, both 1:1 with ibias
xsrc srcd vbpsrc vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=2 ad=8.7 as=8.7 pd=60.58 ps=60.58
xsrcsw vbn en srcd vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xndio vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=30 l=3.5 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ same l as the gm nmos
* In standby vbn and vbp rest on ibias, which stays biased, and the gm-cell
* gates follow them through the closed bypass, so every coupling capacitor keeps
* about its running charge. Parked at vss, the gates started a standby exit at
* 0 V, the pmos half ran ahead of the nmos half for some 250 ns, g rose 0.4 V,
* and the ota ended the hold far from its running point at ss_cold.
xpark_n vbn en_b ibias vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* boost devices for vbp, sixteen units each
* Sixteen units against the two that run vbp pull it down from its standby rest
* on ibias, 0.4 V above its running value at ss_cold, within the boost. With
* eight, and a boost of 715k, the gm pmos gates were left 1.28 mV off their line
* at slow, cold transistors with low-corner passives, where the boost is shortest.
* Each is one instance of several units (m and mult), so it costs one device to
* simulate. A single nfet of nine times the width carried 0.3 % more current per
* unit width, and with such devices vbp moved 2.1 mV when the boost turned off.
* Every pmos unit sits on vdd itself and is switched at its drain. A source
* switch would drop a few mV under the boost current and move vbp when the boost ends.
* When the boost ends, each group loses its drain and its gate together, and its
* gate is then parked at the rail that keeps it on with its drain open, so that
* the next boost starts from a strong group. A group whose gate stayed on the
* line drew charge from it as its drain collapsed, and the loaded line took
* microseconds to recover. The drain switches are narrow, because their channel
* charge lands on the line too, and the gate switches carry no current.
* In standby the nmos groups' gates rest on ibias instead of vdd. A sink group
* parked at vdd held vbp near 0.15 V for the first 200 ns after a standby exit.
xsinkb sinkb sinkbg vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 m=16 mult=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
xparktop parktop en_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinkbrest sinkbg en_b ibias vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndiobrest ndiobg en_b ibias vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinkbsw vbp lineboost sinkb vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsinkbgsw sinkbg lineboost ibias vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinkbpark sinkbg boost_late parktop vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak, takes little during an overlap
xpdiob pdiob pdiobg vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=2 m=16 mult=16 ad=8.7 as=8.7 pd=60.58 ps=60.58
xpdiobsw vbp lineboost pdiob vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpdiobgsw pdiobg lineboost vbp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdiobpark pdiobg boost_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

* boost devices for vbn, nine units each
xsrcb srcb srcbg vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=2 m=9 mult=9 ad=8.7 as=8.7 pd=60.58 ps=60.58
xsrcbsw vbn lineboost srcb vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsrcbgsw srcbg lineboost vbpsrc vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsrcbpark srcbg boost_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndiob ndiob ndiobg vss vss sky130_fd_pr__nfet_01v8 w=30 l=3.5 m=9 mult=9 ad=8.7 as=8.7 pd=60.58 ps=60.58
xndiobsw vbn lineboost ndiob vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xndiobgsw ndiobg lineboost vbn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndiobpark ndiobg boost_late parktop vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

* vcm divider, 1.5k thevenin
* The reset charge of both rotors flows into vcm. Through 5k it held vcm about 6 mV
* high, reached with a 0.8 us time constant after hold fell. A softer vcm also
* raises vcmfb and takes loop gain from the cmfb at ff_hot, where the lowest
* loop-gain tone sits near unity, so the divider is no softer than 1.5k (design
* failures, "Power margin from a softer vcm divider").
* The pmos switches are 4.2 times wider than the nmos for equal on-resistance at tt.
xvcmswp vcmtop en_b vdd vdd sky130_fd_pr__pfet_01v8 w=226 l=0.15 ad=65.54 as=65.54 pd=452.58 ps=452.58
xrvcmt vcmtop vcm vss sky130_fd_pr__res_high_po w=4.7 l=43.2
xrvcmb vcm vcmbot vss sky130_fd_pr__res_high_po w=4.7 l=43.2
xvcmswn vcmbot en vss vss sky130_fd_pr__nfet_01v8 w=54 l=0.15 ad=15.66 as=15.66 pd=108.58 ps=108.58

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
* The matrix switches leave the histories above g at tt and ff_hot, and the
* cmfb senses g and h1 together, so the output still settles a few mV above
* vcmref there. vcmref is set 0.2 % below vdd/2 to centre the output between
* ss_cold and ff_hot.
xrreft reftop vcmref vss sky130_fd_pr__res_high_po w=1.41 l=504
xrrefb vcmref refbot vss sky130_fd_pr__res_high_po w=1.41 l=500
xrefswn refbot en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends
