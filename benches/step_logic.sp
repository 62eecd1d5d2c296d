crlpf sequencer as standard cells, supply power after a standby exit
.include $ROOT/build/rtl/crlpf_logic_cells.spice
* Device bypass stays off. With it on, err rose 250 ns after the enable and hq
* fell 16 clock cycles early.
.options klu bypass=0 reltol=2e-3 vntol=1e-5 abstol=1e-10 chgtol=1e-13

vdd vdd 0 {vdd}

* clock and enable as the whole-filter fixture and the step deck drive them
vclk clk_drive 0 pulse(0 {vdd} 0 100p 100p 2.4n 5n)
rclk clk_drive clk 50
ven en_drive 0 pwl(0 0 52.4n 0 52.6n {vdd})
ren en_drive en 200

xlogic vdd 0 clk en q0 q1 q2 q3 q4 q5 hq err crlpf_logic_cells

* The load is the phase drivers themselves, which the outputs drive in the
* filter. They run from a supply of their own, because the step deck already
* counts their current in the filter's power.
vddp vddp 0 {vdd}
xphases vddp 0 q0 q1 q2 q3 q4 q5 hq ph0 ph1 ph2 ph3 ph4 ph5 ph0_b ph1_b ph2_b ph3_b ph4_b ph5_b
+ hold hold_b crlpf_phases
cerr err 0 5f

.tran 1n 1.955u
.control
* processor time of this ngspice process, in /proc ticks of 10 ms
set self = ( `exec cat /proc/self/stat` )
set usage = ( `cat /proc/$self[4]/stat` )
let cpu_start = $usage[14] + $usage[15]

save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(hq) v(err) i(vdd)
run
write step_logic.raw

set usage = ( `cat /proc/$self[4]/stat` )
let cpu_s = ($usage[14] + $usage[15] - cpu_start) / 100
echo "cpu_s = $&cpu_s"
rusage all
.endc
.end
