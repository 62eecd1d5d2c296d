gm-cell noise with bias and cmfb, noiseless fixture

.options sparse

vsup vdd 0 {vdd}
iref vdd ibias {ibias}
ven en 0 {vdd}
vhold hold 0 0
vholdb hold_b 0 {vdd}

* noiseless 200 ohm differential source
vcmin cmin 0 0.9
vid diff 0 dc 0 ac 1
esigp sigp cmin diff 0 0.5
esign sign cmin diff 0 -0.5
rsrcp sigp inp 100 noisy=0
rsrcn sign inn 100 noisy=0

xbias vdd 0 ibias en hold vbn vbp vtail vcm vcmref crlpf_bias
xgm vdd 0 en inp inn gp gn vbn vbp vcmfb hold hold_b crlpf_gm
xcmfb vdd 0 gp gn gp gn vcmref vtail vcmfb crlpf_cmfb

* rotating-capacitor fixture without its own noise
vmeasp gp gpl dc 0
vmeasn gn gnl dc 0
rloadp gpl vcm 1.4k noisy=0
rloadn gnl vcm 1.4k noisy=0
cloadp gpl vcm 1.7p
cloadn gnl vcm 1.7p

* effective Cr: g with phase 0 on less g with every phase off
* effective CH: each history node with every phase off
vcmx vcmx 0 {vdd/2}
xcrx vdd 0 gx hx1 hx2 hx3 hx4 vcmx vdd 0 0 0 0 0 0 vdd vdd vdd vdd vdd crlpf_rotor
xchy vdd 0 hy1 hy2 hy3 hy4 vcmx 0 vdd crlpf_history
xcry vdd 0 gy hy1 hy2 hy3 hy4 vcmx 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd crlpf_rotor
rgx gx vcmx 100g noisy=0
rgy gy vcmx 100g noisy=0
rhy1 hy1 vcmx 100g noisy=0
rhy2 hy2 vcmx 100g noisy=0
rhy3 hy3 vcmx 100g noisy=0
rhy4 hy4 vcmx 100g noisy=0
igx 0 gx dc 0 ac 1
igy 0 gy dc 0 ac 1
ihy1 0 hy1 dc 0 ac 1
ihy2 0 hy2 dc 0 ac 1
ihy3 0 hy3 dc 0 ac 1
ihy4 0 hy4 dc 0 ac 1
* g-node capacitance of the gm-cell side, switched in after the noise runs
igprobe 0 gp dc 0 ac 0

.control
set num_threads=1
set wr_singlescale

* differential gain from the input pins into the fixture
ac lin 1 100k 100k
let gain = mag((v(gp) - v(gn)) / (v(inp) - v(inn)))
echo "gm_gain = $&gain"
let cr_eff_pf = 1e12 / (2 * pi * 100e3) * (1 / mag(v(gx)) - 1 / mag(v(gy)))
echo "cr_eff_pf = $&cr_eff_pf"
let ch1_eff_pf = 1e12 / (2 * pi * 100e3 * mag(v(hy1)))
let ch2_eff_pf = 1e12 / (2 * pi * 100e3 * mag(v(hy2)))
let ch3_eff_pf = 1e12 / (2 * pi * 100e3 * mag(v(hy3)))
let ch4_eff_pf = 1e12 / (2 * pi * 100e3 * mag(v(hy4)))
let cg_rotor_pf = 1e12 / (2 * pi * 100e3 * mag(v(gy)))
echo "cg_rotor_pf = $&cg_rotor_pf"
echo "ch1_eff_pf = $&ch1_eff_pf"
echo "ch2_eff_pf = $&ch2_eff_pf"
echo "ch3_eff_pf = $&ch3_eff_pf"
echo "ch4_eff_pf = $&ch4_eff_pf"

* transconductance per side with the outputs shorted to vcm
alter rloadp = 1m
alter rloadn = 1m
ac lin 1 100k 100k
let idiff = i(vmeasn) - i(vmeasp)
let vgates = (v(xgm.gate_np) + v(xgm.gate_pp) - v(xgm.gate_nn) - v(xgm.gate_pn)) / 2
let gm_ms = mag(idiff / vgates) * 1000
echo "gm_ms = $&gm_ms"
let gm_pins_ms = mag(idiff / (v(inp) - v(inn))) * 1000
echo "gm_pins_ms = $&gm_pins_ms"
alter rloadp = 1.4k
alter rloadn = 1.4k

* input-referred spectrum, referred to the source voltage
noise v(gp,gn) vid dec 20 1k 1meg
setplot previous
wrdata noise_in.txt inoise_spectrum

* gm-cell estimate, 10 to 500 kHz average without the switched-capacitor kT/C
noise v(gp,gn) vid lin 491 10k 500k
let average = inoise_total / sqrt(490e3) * 1e9
echo "gm_noise_nv = $&average"
* trapezoid cross-check on the same points
setplot previous
let density2 = inoise_spectrum ^ 2
let trapezoid = sqrt((mean(density2) * 491 - (density2[0] + density2[490]) / 2) / 490) * 1e9
echo "gm_noise_trapezoid_nv = $&trapezoid"

* gm-cell output capacitance at 50 MHz, fixture off
alter vid acmag = 0
alter igprobe acmag = 1
alter rloadp = 1g
alter cloadp = 1e-18
ac lin 1 50meg 50meg
let cg_gm_pf = 1e12 * imag(1 / v(gp)) / (2 * pi * 50e6)
echo "cg_gm_pf = $&cg_gm_pf"
.endc
.end
