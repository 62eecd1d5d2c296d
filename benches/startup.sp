crlpf start-up and common-mode loop gain
.include $ROOT/cells/crlpf_logic.spice
.include $ROOT/cells/crlpf_core.spice
.include $ROOT/benches/adc_load.spice
.options klu bypass=0 reltol=2e-3 vntol=1e-5 abstol=1e-10 chgtol=1e-13

* the filter of cells/crlpf.spice with vcmfb brought out between the ota (y) and the gm-cell gates (x)
.subckt crlpf_opened vdd vss inp inn outp outn ibias clk en err vcmfb_y vcmfb_x
xlogic vdd vss clk en q0 q1 q2 q3 q4 q5 hq err crlpf_logic
xphases vdd vss q0 q1 q2 q3 q4 q5 hq ph0 ph1 ph2 ph3 ph4 ph5 ph0_b ph1_b ph2_b ph3_b ph4_b ph5_b
+ hold hold_b crlpf_phases
xbias vdd vss ibias en hold vbn vbp vtail vcm vcmref crlpf_bias
xgm vdd vss en inp inn gp gn vbn vbp vcmfb_x hold hold_b crlpf_gm
xcmfb vdd vss gp gn h1p h1n vcmref vtail vcmfb_y crlpf_cmfb
xcore vdd vss gp gn vcm h1p h2p h3p outp h1n h2n h3n outn
+ ph0 ph1 ph2 ph3 ph4 ph5 ph0_b ph1_b ph2_b ph3_b ph4_b ph5_b hold hold_b crlpf_core
.ends crlpf_opened

* fixture of the whole-filter benches
vdd vdd 0 pwl(0 0 100n {vdd})
ren en_drive en 200
ven en_drive 0 pwl(0 0 102.4n 0 102.6n {vdd})
vclk clk_drive 0 pulse(0 {vdd} 0 100p 100p 2.4n 5n)
rclk clk_drive clk 50
ibias vdd ibias {ibias}
vcmin cm_drive 0 pwl(0 0 100n {vdd/2})
rinp cm_drive inp 100
rinn cm_drive inn 100
xdut vdd 0 inp inn outp outn ibias clk en err vcmfb_y vcmfb_x crlpf_opened
vtrack track 0 pulse(0 {vdd} 200p 100p 100p 19.6n 40n)
vtrackb track_b 0 pulse({vdd} 0 200p 100p 100p 19.6n 40n)
vreset reset 0 pulse(0 {vdd} 20.2n 100p 100p 19.6n 40n)
vadcref adcref 0 pwl(0 0 100n {vdd/2})
xadcp vdd 0 outp track track_b reset adcref crlpf_adc_load
xadcn vdd 0 outn track track_b reset adcref crlpf_adc_load

* loop-gain tones, whole periods of 0.9 us, after the 2 us common-mode reading
* Series voltage from 2.15 to 3.35 us, then shunt current from 3.35 to 4.55 us.
* The post fits each from 0.3 us after its start, once the turn-on transient has gone.
.param fbase = {1/0.9u}
.func tones(start) {sin(2*pi*fbase*(time-start)) + sin(4*pi*fbase*(time-start))
+ + sin(6*pi*fbase*(time-start)) + sin(8*pi*fbase*(time-start))
+ + sin(12*pi*fbase*(time-start)) + sin(18*pi*fbase*(time-start))}
bvtone vtone vcmfb_y v = {(time >= 2.15u && time < 3.35u) ? 2m * tones(2.15u) : 0}
vix vtone vcmfb_x 0
bitone 0 inject i = {(time >= 3.35u && time < 4.55u) ? 100n * tones(3.35u) : 0}
viy inject vcmfb_y 0

* The loop-gain rows are judged at the corners, so a mismatch sample stops after the 2 us reading.
.param loop_gain_run = {MC_MM_SWITCH > 0.5 ? 0 : 1}
.param tstop = {loop_gain_run > 0.5 ? 4.55u : 2.15u}
vrun loop_gain_run 0 {loop_gain_run}

.tran 1n {tstop} 0 uic
.control
* processor time of this ngspice process, in /proc ticks of 10 ms
set self = ( `exec cat /proc/self/stat` )
set usage = ( `cat /proc/$self[4]/stat` )
let cpu_start = $usage[14] + $usage[15]

save v(clk) v(outp) v(outn) v(xdut.gp) v(xdut.gn) v(xdut.hold) v(xdut.vbn) v(xdut.vbp)
+ v(xdut.xgm.gate_np) v(xdut.xgm.gate_nn) v(xdut.xgm.gate_pp) v(xdut.xgm.gate_pn)
+ v(vcmfb_x) v(vcmfb_y) i(vix) i(viy) v(loop_gain_run)
run
write startup.raw v(clk) v(outp) v(outn) v(xdut.gp) v(xdut.gn) v(xdut.hold) v(xdut.vbn) v(xdut.vbp)
+ v(xdut.xgm.gate_np) v(xdut.xgm.gate_nn) v(xdut.xgm.gate_pp) v(xdut.xgm.gate_pn)
+ v(vcmfb_x) v(vcmfb_y) i(vix) i(viy)

let loop_gain_run = v(loop_gain_run)[0]
echo "loop_gain_run = $&loop_gain_run"

set usage = ( `cat /proc/$self[4]/stat` )
let cpu_s = ($usage[14] + $usage[15] - cpu_start) / 100
echo "cpu_s = $&cpu_s"
.endc
.end
