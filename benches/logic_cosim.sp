crlpf sequencer in ngspice through d_cosim

.include $ROOT/cells/crlpf_logic.spice

* supply ramp
vsupply vdd 0 pwl(0 0 100n {vdd})
vground vss 0 0

* clock, 200 ohm source with 100 ps edges
vclock clock_source 0 pulse(0 {vdd} 2.5n 100p 100p 2.4n 5n)
rclock clock_source clk 200
cclock clk 0 20f

* enable, second pulse low mid-phase
venable enable_source 0 pwl(0 0 101n 0 101.1n {vdd} 1600.5n {vdd} 1600.6n 0 1700.5n 0 1700.6n {vdd})
renable enable_source en 200
cenable en 0 20f

xlogic vdd vss clk en q0 q1 q2 q3 q4 q5 hq err crlpf_logic

* phase driver inputs
cq0 q0 0 10f
cq1 q1 0 10f
cq2 q2 0 10f
cq3 q3 0 10f
cq4 q4 0 10f
cq5 q5 0 10f
chq hq 0 10f
cerr err 0 10f

.control
set num_threads=1
save vdd clk en q0 q1 q2 q3 q4 q5 hq err

* processor time of this ngspice process
* /proc counts it in ticks of 10 ms (USER_HZ). The exec makes cat a child of ngspice itself.
set self = ( `exec cat /proc/self/stat` )
set usage = ( `cat /proc/$self[4]/stat` )
let cpu_start = $usage[14] + $usage[15]

tran 5n 2800n

set usage = ( `cat /proc/$self[4]/stat` )
let cpu_s = ($usage[14] + $usage[15] - cpu_start) / 100
let cpu_s_per_us = cpu_s / 2.8

* release edge, hold length and reset response
let period = 5n
meas tran supply find v(vdd) at=150n
let half = supply / 2
meas tran en_rise_a when v(en)=$&half rise=1
meas tran en_fall when v(en)=$&half fall=1
meas tran en_rise_b when v(en)=$&half rise=2
meas tran clk_a when v(clk)=$&half rise=1 td=$&en_rise_a
meas tran clk_b when v(clk)=$&half rise=1 td=$&en_rise_b
meas tran move_a when v(q1)=$&half rise=1 td=$&en_rise_a
meas tran move_b when v(q1)=$&half rise=1 td=$&en_rise_b
meas tran hq_fall_a when v(hq)=$&half fall=1 td=$&en_rise_a
meas tran hq_fall_b when v(hq)=$&half fall=1 td=$&en_rise_b
meas tran q0_back when v(q0)=$&half rise=1 td=$&en_fall
meas tran hq_back when v(hq)=$&half rise=1 td=$&en_fall
meas tran err_peak max v(err)

let release_edge_a = floor((move_a - clk_a) / period)
let release_edge_b = floor((move_b - clk_b) / period)
let hq_hold_a_ns = (hq_fall_a - move_a + period) * 1e9
let hq_hold_b_ns = (hq_fall_b - move_b + period) * 1e9
let reset_q0_ns = (q0_back - en_fall) * 1e9
let reset_hq_ns = (hq_back - en_fall) * 1e9

echo "cpu_s = $&cpu_s"
echo "cpu_s_per_us = $&cpu_s_per_us"
echo "release_edge_a = $&release_edge_a"
echo "release_edge_b = $&release_edge_b"
echo "hq_hold_a_ns = $&hq_hold_a_ns"
echo "hq_hold_b_ns = $&hq_hold_b_ns"
echo "reset_q0_ns = $&reset_q0_ns"
echo "reset_hq_ns = $&reset_hq_ns"

* one sample per period, 2.45 ns after each rising clock edge
set level = "$&half"
linearize q0 q1 q2 q3 q4 q5 hq err en
let high0 = v(q0) gt $level
let high1 = v(q1) gt $level
let high2 = v(q2) gt $level
let high3 = v(q3) gt $level
let high4 = v(q4) gt $level
let high5 = v(q5) gt $level
let tokens = high0 + high1 + high2 + high3 + high4 + high5
let phase = high1 + 2 * high2 + 3 * high3 + 4 * high4 + 5 * high5
let enabled = v(en) gt $level
let hold = v(hq) gt $level
let n = length(time)

* the first three samples after each enable are left to the release check
let settled = enabled[3,n-1] * enabled[2,n-2] * enabled[1,n-3] * enabled[0,n-4]
let counted = settled[1,n-4] * settled[0,n-5]
let step = phase[4,n-1] - phase[3,n-2]
let advanced = (step eq 1) + (step eq -5)
* d_cosim drives every output low until the first clock edge, at 2.5 ns
let started = time gt 3n
let reset_wrong = started * (1 - enabled) * ((phase ne 0) + (tokens ne 1) + (1 - hold) gt 0)

let not_onehot = mean(started * (tokens ne 1)) * n
let steps_checked = mean(counted) * (n - 4)
let bad_steps = mean(counted * (1 - advanced)) * (n - 4)
let reset_bad = mean(reset_wrong) * n

echo "not_onehot = $&not_onehot"
echo "steps_checked = $&steps_checked"
echo "bad_steps = $&bad_steps"
echo "reset_bad = $&reset_bad"
.endc
.end
