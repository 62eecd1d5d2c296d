gm-cell with bias and cmfb, rotating-capacitor load emulated

.options sparse

* supply, bench current and controls
* The dc values set the running state for op, ac and noise. The transient starts
* from the pwl values, a supply ramp with every node at 0 V.
vsup vdd 0 dc {vdd} pwl(0 0 100n {vdd})
iref vdd ibias dc {ibias} pwl(0 0 100n {ibias})
ven en_src 0 dc {vdd} pwl(0 0 100n 0 100.2n {vdd})
ren en_src en 100
vhold hold_src 0 dc 0 pwl(0 0 100n {vdd} 1.07u {vdd} 1.0702u 0)
rhold hold_src hold 100
vholdb holdb_src 0 dc {vdd} pwl(0 0 1.07u 0 1.0702u {vdd})
rholdb holdb_src hold_b 100

* 200 ohm differential source, 25 mV per side from 3 us
vcmin cmin 0 dc 0.9 pwl(0 0 100n 0.9)
vid diff 0 dc 0 ac 1 sin(0 50m 100k 3u)
esigp sigp cmin diff 0 0.5
esign sign cmin diff 0 -0.5
rsrcp sigp inp 100
rsrcn sign inn 100

xbias vdd 0 ibias en hold vbn vbp vtail vcm vcmref crlpf_bias
xgm vdd 0 en inp inn gp gn vbn vbp vcmfb hold hold_b crlpf_gm
xcmfb vdd 0 gp gn gp gn vcmref vtail vcmfb crlpf_cmfb

* rotating-capacitor fixture, reset to vcm every phase
vmeasp gp gpl dc 0
vmeasn gn gnl dc 0
rloadp gpl vcm 1.4k
rloadn gnl vcm 1.4k
cloadp gpl vcm 1.7p
cloadn gnl vcm 1.7p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=1e-5

* operating point
op
let vocm = (v(gp) + v(gn)) / 2
let vocm_err = (vocm - v(vcm)) * 1000
echo "vocm_v = $&vocm"
echo "vocm_minus_vcm_mv = $&vocm_err"
let vcm_err = (v(vcm) - v(vdd) / 2) * 1000
echo "vcm_minus_half_vdd_mv = $&vcm_err"
let vcmfb_op = v(vcmfb)
let vod_op = v(gp) - v(gn)
echo "vcmfb_v = $&vcmfb_op"

* differential gain into the fixture at 100 kHz
ac lin 1 100k 100k
let gain = mag((v(gp) - v(gn)) / (v(inp) - v(inn)))
echo "gain_vv = $&gain"

* input-referred offset between the sides, from the operating point
let offset_mv = abs(op1.vod_op) / gain * 1000
echo "offset_mv = $&offset_mv"

* transconductance with the outputs shorted to vcm
alter rloadp = 1m
alter rloadn = 1m
ac lin 1 100k 100k
let idiff = (i(vmeasn) - i(vmeasp))
let vgates = (v(xgm.gate_np) + v(xgm.gate_pp) - v(xgm.gate_nn) - v(xgm.gate_pn)) / 2
let vpins = v(inp) - v(inn)
let gm_ms = mag(idiff / vgates) * 1000
let gm_pin_ms = mag(idiff / vpins) * 1000
echo "gm_ms = $&gm_ms"
echo "gm_pin_ms = $&gm_pin_ms"
alter rloadp = 1.4k
alter rloadn = 1.4k

* noise per device, written out for the post
noise v(gp,gn) vid dec 20 1k 1meg 1
setplot previous
wrdata gm_noise.txt all

* start-up from a supply ramp, then the tone
save v(vdd) v(gp) v(gn) v(vbn) v(vbp) v(vcm) i(vsup) v(xgm.gate_np) v(xgm.gate_pp) v(xgm.gate_nn) v(xgm.gate_pn)
tran 2n 33u 0 2n
meas tran vbn_hold find v(vbn) at=1.07u
meas tran vbp_hold find v(vbp) at=1.07u
meas tran vbn_run find v(vbn) at=2.95u
meas tran vbp_run find v(vbp) at=2.95u
meas tran vcm_hold find v(vcm) at=1.07u
meas tran vcm_run find v(vcm) at=2.95u

* gates left off their bias when hold falls, read as in the startup bench
* hold falls at 1.0701 us. Each gate is read 20 ns later, once isolated, against
* its line 900 ns later.
meas tran gate_np find v(xgm.gate_np) at=1.0901u
meas tran gate_nn find v(xgm.gate_nn) at=1.0901u
meas tran gate_pp find v(xgm.gate_pp) at=1.0901u
meas tran gate_pn find v(xgm.gate_pn) at=1.0901u
meas tran vbn_line find v(vbn) at=1.9701u
meas tran vbp_line find v(vbp) at=1.9701u
let err_np = (gate_np - vbn_line) * 1000
let err_nn = (gate_nn - vbn_line) * 1000
let err_pp = (gate_pp - vbp_line) * 1000
let err_pn = (gate_pn - vbp_line) * 1000
let errs = vector(4)
let errs[0] = abs(err_np)
let errs[1] = abs(err_nn)
let errs[2] = abs(err_pp)
let errs[3] = abs(err_pn)
let gate_error = vecmax(errs)
echo "gate_error_mv = $&gate_error"
echo "gate_np_error_mv = $&err_np"
echo "gate_nn_error_mv = $&err_nn"
echo "gate_pp_error_mv = $&err_pp"
echo "gate_pn_error_mv = $&err_pn"
let vbn_shift = (vbn_run - vbn_hold) * 1000
let vbp_shift = (vbp_run - vbp_hold) * 1000
echo "vbn_shift_after_hold_mv = $&vbn_shift"
echo "vbp_shift_after_hold_mv = $&vbp_shift"
let vcm_shift = (vcm_run - vcm_hold) * 1000
echo "vcm_shift_after_hold_mv = $&vcm_shift"

* running current before the tone, bench current included
meas tran isup avg i(vsup) from=2.5u to=2.95u
let vocm_t = (v(gp) + v(gn)) / 2
meas tran vocm_run avg vocm_t from=2.5u to=2.95u
let idd_ua = -isup * 1e6
meas tran vsupply avg v(vdd) from=2.5u to=2.95u
let power_mw = -isup * vsupply * 1000
echo "idd_ua = $&idd_ua"
echo "power_mw = $&power_mw"
echo "vocm_run_v = $&vocm_run"

* output for the harmonic fit in the post
linearize v(gp) v(gn)
wrdata gm_tone.txt v(gp) v(gn)
.endc
.end
