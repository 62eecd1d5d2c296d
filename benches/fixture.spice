* whole-filter fixture: enable, clock, bias, source, adc load
* The deck adds the supply, source common mode and adc reference, as a ramp
* (supply_ramp.spice) or steady (supply_steady.spice).
.include $ROOT/cells/crlpf_logic.spice
.include $ROOT/cells/crlpf_core.spice
.include $ROOT/cells/crlpf.spice
.include $ROOT/benches/adc_load.spice

* the deck drives en_drive
ren en_drive en 200

* 200 MHz clock, rising at every phase end
vclk clk_drive 0 pulse(0 {vdd} 0 100p 100p 2.4n 5n)
rclk clk_drive clk 50

* ptat bench current into the bias diode
ibias vdd ibias {ibias}

* 200 ohm differential source around a common mode that follows the supply
rinp drivep inp 100
rinn driven inn 100

xdut vdd 0 inp inn outp outn ibias clk en err crlpf

* adc load, 25 MS/s: track 20 ns, reset 20 ns, 200 ps apart
vtrack track 0 pulse(0 {vdd} 200p 100p 100p 19.6n 40n)
vtrackb track_b 0 pulse({vdd} 0 200p 100p 100p 19.6n 40n)
vreset reset 0 pulse(0 {vdd} 20.2n 100p 100p 19.6n 40n)
xadcp vdd 0 outp track track_b reset adcref crlpf_adc_load
xadcn vdd 0 outn track track_b reset adcref crlpf_adc_load
