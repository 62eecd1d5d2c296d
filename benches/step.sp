crlpf step response after a standby exit
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/supply_steady.spice
.options klu bypass=0 reltol=2e-3 vntol=1e-5 abstol=1e-10 chgtol=1e-13

* The transient starts from the settled standby state: the operating point with
* en low, the ring at rest in phase 0 and hold high, as the sequencer holds them
* in reset. The sequencer's outputs reach that state on the first clock edge,
* 0.4 ns in, so until then .ic holds the phase and hold lines there.
.ic v(xdut.hold)={vdd} v(xdut.hold_b)=0 v(xdut.ph0)={vdd} v(xdut.ph0_b)=0

* enable mid-phase
ven en_drive 0 pwl(0 0 52.4n 0 52.6n {vdd})

* 50 mV differential step 1.9 us after the enable, mid-phase
vstepp drivep cm_drive pwl(0 0 1.9525u 0 1.9535u 25m)
vstepn driven cm_drive pwl(0 0 1.9525u 0 1.9535u -25m)

.tran 1n 3.46u
.control
* processor time of this ngspice process, in /proc ticks of 10 ms
set self = ( `exec cat /proc/self/stat` )
set usage = ( `cat /proc/$self[4]/stat` )
let cpu_start = $usage[14] + $usage[15]

save v(clk) v(inp) v(inn) v(xdut.gp) v(xdut.gn) v(xdut.h1p) v(xdut.h1n) v(xdut.h2p) v(xdut.h2n)
+ v(xdut.h3p) v(xdut.h3n) v(outp) v(outn) i(vdd) v(xdut.hold) v(xdut.vbn) v(xdut.vbp)
+ v(xdut.xgm.gate_np) v(xdut.xgm.gate_nn) v(xdut.xgm.gate_pp) v(xdut.xgm.gate_pn)
run
write step.raw

set usage = ( `cat /proc/$self[4]/stat` )
let cpu_s = ($usage[14] + $usage[15] - cpu_start) / 100
echo "cpu_s = $&cpu_s"
rusage all
.endc
.end
