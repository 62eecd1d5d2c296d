crlpf rejection at 6 MHz
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/supply_ramp.spice
ven en_drive 0 pwl(0 0 102.4n 0 102.6n {vdd})
.options klu bypass=0 vntol=1e-5 abstol=1e-10 chgtol=1e-13
.param tone=0.1

* 50 mV step once hold falls, then a 200 mVpp differential 6 MHz tone
vstepp stepp cm_drive pwl(0 0 1.1025u 0 1.1035u 25m)
vstepn stepn cm_drive pwl(0 0 1.1025u 0 1.1035u -25m)
vtonep drivep stepp sin(0 {tone/2} 6meg 1.1025u)
vtonen driven stepn sin(0 {-tone/2} 6meg 1.1025u)

.tran 1n 3.61u 0 uic
.control
save v(clk) v(outp) v(outn)
run
write reject.raw v(clk) v(outp) v(outn)
.endc
.end
