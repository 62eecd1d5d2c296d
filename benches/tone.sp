crlpf whole-filter distortion, 100 mVpp differential at 100 kHz
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/supply_steady.spice
.options klu bypass=0 reltol=1e-3 vntol=1e-6 abstol=1e-10 chgtol=1e-13

* settled standby state at time 0, as in the step deck
.ic v(xdut.hold)={vdd} v(xdut.hold_b)=0 v(xdut.ph0)={vdd} v(xdut.ph0_b)=0
ven en_drive 0 pwl(0 0 52.4n 0 52.6n {vdd})

* tone from time 0, 25 mV per side
vtonep drivep cm_drive sin(0 25m 100k 0)
vtonen driven cm_drive sin(0 -25m 100k 0)

.tran 1n 14.01u
.control
set self = ( `exec cat /proc/self/stat` )
set usage = ( `cat /proc/$self[4]/stat` )
let cpu_start = $usage[14] + $usage[15]

save v(clk) v(inp) v(inn) v(outp) v(outn)
run
write tone.raw

set usage = ( `cat /proc/$self[4]/stat` )
let cpu_s = ($usage[14] + $usage[15] - cpu_start) / 100
echo "cpu_s = $&cpu_s"
.endc
.end
