crlpf model block run: gm-cell with bias and cmfb integrating onto rotating capacitors

* supply, bench current and controls, running from the operating point
vsup vdd 0 {vdd}
iref vdd ibias {ibias}
ven en_src 0 {vdd}
ren en_src en 100
vhold hold_src 0 0
rhold hold_src hold 100
vholdb holdb_src 0 {vdd}
rholdb holdb_src hold_b 100

* 200 ohm differential source, 100 mVpp differential at 100 kHz
vcmin cmin 0 {vdd/2}
vid diff 0 dc 0 sin(0 50m 100k)
esigp sigp cmin diff 0 0.5
esign sign cmin diff 0 -0.5
rsrcp sigp inp 100
rsrcn sign inn 100

* The cmfb's h1 inputs sit on vcm. h1 carries the tone only differentially, which
* leaves the sensed mean alone, and each g still sees one sense resistor.
xbias vdd 0 ibias en hold vbn vbp vtail vcm vcmref crlpf_bias
xgm vdd 0 en inp inn gmp gmn vbn vbp vcmfb hold hold_b crlpf_gm
xcmfb vdd 0 gp gn vcm vcm vcmref vtail vcmfb crlpf_cmfb

* gm-cell current into the g nodes
vqp gmp gp 0
vqn gmn gn 0

* g wiring, and the junctions of the four other gates at g, estimated
cwgp gp 0 380f
cwgn gn 0 380f

* two rotating capacitors a side: one integrates while the other is reset to vcm
* Each is the rotor's Cr, four 12.6 um units, with its g gate and its reset gate.
.subckt model_cr vdd vss g vcm ga ga_b ra ra_b top
xunit1 top vss sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6 mf=1
xunit2 top vss sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6 mf=1
xunit3 top vss sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6 mf=1
xunit4 top vss sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6 mf=1
cwire top vss 194f
xgn top ga g vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 ad=14.5 as=14.5 pd=100.58 ps=100.58
xgp top ga_b g vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
xrn top ra vcm vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xrp top ra_b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
.ends model_cr

xcrap vdd 0 gp vcm pa pa_b pb pb_b crap model_cr
xcrbp vdd 0 gp vcm pb pb_b pa pa_b crbp model_cr
xcran vdd 0 gn vcm pa pa_b pb pb_b cran model_cr
xcrbn vdd 0 gn vcm pb pb_b pa pa_b crbn model_cr

* phases of 5 ns from 0 ns, 0.1 ns edges through 200 ohm, about 0.2 ns apart
vpa pas 0 pulse(0 {vdd} 0.05n 0.1n 0.1n 4.7n 10n)
vpb pbs 0 pulse(0 {vdd} 5.05n 0.1n 0.1n 4.7n 10n)
vpab pabs 0 pulse({vdd} 0 0.05n 0.1n 0.1n 4.7n 10n)
vpbb pbbs 0 pulse({vdd} 0 5.05n 0.1n 0.1n 4.7n 10n)
rpa pas pa 200
rpb pbs pb 200
rpab pabs pa_b 200
rpbb pbbs pb_b 200

.options klu reltol=1e-3 trtol=50
.save v(inp) v(inn) v(crap) v(cran) v(crbp) v(crbn) i(vqp) i(vqn)
.control
* processor time of this ngspice process, in /proc ticks of 10 ms
set self = ( `exec cat /proc/self/stat` )
set usage = ( `cat /proc/$self[4]/stat` )
let cpu_start = $usage[14] + $usage[15]

tran 5n 10.005u
set wr_singlescale
set wr_vecnames
wrdata model_gm.txt v(inp) v(inn) v(crap) v(cran) v(crbp) v(crbn) i(vqp) i(vqn)

set usage = ( `cat /proc/$self[4]/stat` )
let cpu_s = ($usage[14] + $usage[15] - cpu_start) / 100
echo "cpu_s = $&cpu_s"
.endc
.end
