crlpf start-up and common-mode loop
.include $ROOT/benches/fixture.spice
.options klu bypass=0 reltol=2e-3 vntol=1e-5 abstol=1e-10 chgtol=1e-13
ven en_drive 0 pwl(0 0 102.4n 0 102.6n {vdd})

* 10 mV common-mode step 2.2 us after enable, mid-phase
vstepp drivep cm_drive pwl(0 0 2.3025u 0 2.3035u 10m)
vstepn driven cm_drive pwl(0 0 2.3025u 0 2.3035u 10m)

.tran 1n 2.95u 0 uic
.control
save v(clk) v(outp) v(outn) v(xdut.gp) v(xdut.gn) v(xdut.hold) v(xdut.vbn) v(xdut.vbp)
+ v(xdut.xgm.gate_np) v(xdut.xgm.gate_nn) v(xdut.xgm.gate_pp) v(xdut.xgm.gate_pn)
run
write startup.raw v(clk) v(outp) v(outn) v(xdut.gp) v(xdut.gn) v(xdut.hold) v(xdut.vbn) v(xdut.vbp)
+ v(xdut.xgm.gate_np) v(xdut.xgm.gate_nn) v(xdut.xgm.gate_pp) v(xdut.xgm.gate_pn)
.endc
.end
