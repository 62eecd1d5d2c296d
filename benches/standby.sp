crlpf step from a cold start and after standby
.include $ROOT/benches/fixture.spice

* enable after the ramp, standby from 3.6 to 5.6 us
ven en_drive 0 pwl(0 0 102.4n 0 102.6n {vdd} 3.6024u {vdd} 3.6026u 0 5.6024u 0 5.6026u {vdd})

* +50 mV 1.9 us after the first enable, back down 1.9 us after the second
vstepp drivep cm_drive pwl(0 0 2.0025u 0 2.0035u 25m 7.5025u 25m 7.5035u 0)
vstepn driven cm_drive pwl(0 0 2.0025u 0 2.0035u -25m 7.5025u -25m 7.5035u 0)

.tran 100p 9.01u 0 uic
.control
save v(clk) v(inp) v(inn) v(xdut.gp) v(xdut.gn) v(xdut.h1p) v(xdut.h1n) v(xdut.h2p) v(xdut.h2n)
+ v(xdut.h3p) v(xdut.h3n) v(outp) v(outn) i(vdd) v(xdut.hold) v(xdut.vbn) v(xdut.vbp)
+ v(xdut.xgm.gate_np) v(xdut.xgm.gate_nn) v(xdut.xgm.gate_pp) v(xdut.xgm.gate_pn)
run
write standby.raw v(clk) v(inp) v(inn) v(xdut.gp) v(xdut.gn) v(xdut.h1p) v(xdut.h1n) v(xdut.h2p) v(xdut.h2n)
+ v(xdut.h3p) v(xdut.h3n) v(outp) v(outn) i(vdd) v(xdut.hold) v(xdut.vbn) v(xdut.vbp)
+ v(xdut.xgm.gate_np) v(xdut.xgm.gate_nn) v(xdut.xgm.gate_pp) v(xdut.xgm.gate_pn)
.endc
.end
