crlpf step response after a cold start
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/supply_ramp.spice
.options klu bypass=0 reltol=2e-3 vntol=1e-5 abstol=1e-10 chgtol=1e-13

* enable mid-phase after the ramp
ven en_drive 0 pwl(0 0 102.4n 0 102.6n {vdd})

* 50 mV differential step 1.9 us after the enable, mid-phase
vstepp drivep cm_drive pwl(0 0 2.0025u 0 2.0035u 25m)
vstepn driven cm_drive pwl(0 0 2.0025u 0 2.0035u -25m)

.tran 1n 3.55u 0 uic
.control
set self = ( `exec cat /proc/self/stat` )
set usage = ( `cat /proc/$self[4]/stat` )
let cpu_start = $usage[14] + $usage[15]

save v(clk) v(inp) v(inn) v(xdut.gp) v(xdut.gn) v(xdut.h1p) v(xdut.h1n) v(xdut.h2p) v(xdut.h2n)
+ v(xdut.h3p) v(xdut.h3n) v(outp) v(outn) i(vdd)
run
write step.raw

set usage = ( `cat /proc/$self[4]/stat` )
let cpu_s = ($usage[14] + $usage[15] - cpu_start) / 100
echo "cpu_s = $&cpu_s"
.endc
.end
