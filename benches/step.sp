crlpf step response, from a cold start and after standby
.include $ROOT/benches/fixture.spice
.options klu bypass=0 reltol=2e-3 vntol=1e-5 abstol=1e-10 chgtol=1e-13

* enable mid-phase after the ramp, standby from 3.5525 to 4.0525 us
ven en_drive 0 pwl(0 0 102.4n 0 102.6n {vdd} 3.5524u {vdd} 3.5526u 0 4.0524u 0 4.0526u {vdd})

* 50 mV differential step 1.9 us after each enable, mid-phase, up and then back down
vstepp drivep cm_drive pwl(0 0 2.0025u 0 2.0035u 25m 5.9525u 25m 5.9535u 0)
vstepn driven cm_drive pwl(0 0 2.0025u 0 2.0035u -25m 5.9525u -25m 5.9535u 0)

.tran 1n 7.46u 0 uic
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
