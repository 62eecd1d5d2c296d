crlpf matrix gate, charge left on cr as it opens from a stiff node, and charge drawn by its gates

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}

* both halves close at 0.2 ns and open at 2.2 ns together, 120 ps edges

* matrix
vph_matrix ph_matrix 0 pwl(0 0 0.2n 0 0.32n {vdd} 2.2n {vdd} 2.32n 0)
vphb_matrix phb_matrix 0 pwl(0 {vdd} 0.2n {vdd} 0.32n 0 2.2n 0 2.32n {vdd})
xca_matrix cr_matrix 0 sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6 mf=1
xcb_matrix cr_matrix 0 sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6 mf=1
xcc_matrix cr_matrix 0 sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6 mf=1
xcd_matrix cr_matrix 0 sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6 mf=1
xn_matrix cr_matrix ph_matrix mid 0 sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xp_matrix cr_matrix phb_matrix mid vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
.ic v(cr_matrix)={vdd/2}

* lvt pmos trial
vph_trial ph_trial 0 pwl(0 0 0.2n 0 0.32n {vdd} 2.2n {vdd} 2.32n 0)
vphb_trial phb_trial 0 pwl(0 {vdd} 0.2n {vdd} 0.32n 0 2.2n 0 2.32n {vdd})
xca_trial cr_trial 0 sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6 mf=1
xcb_trial cr_trial 0 sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6 mf=1
xcc_trial cr_trial 0 sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6 mf=1
xcd_trial cr_trial 0 sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6 mf=1
xn_trial cr_trial ph_trial mid 0 sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xp_trial cr_trial phb_trial mid vdd sky130_fd_pr__pfet_01v8_lvt w=45 l=0.35 ad=13.05 as=13.05 pd=90.58 ps=90.58
.ic v(cr_trial)={vdd/2}

* balanced candidate, h1 to h4 and vcm
vph_balanced ph_balanced 0 pwl(0 0 0.2n 0 0.32n {vdd} 2.2n {vdd} 2.32n 0)
vphb_balanced phb_balanced 0 pwl(0 {vdd} 0.2n {vdd} 0.32n 0 2.2n 0 2.32n {vdd})
xca_balanced cr_balanced 0 sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6 mf=1
xcb_balanced cr_balanced 0 sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6 mf=1
xcc_balanced cr_balanced 0 sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6 mf=1
xcd_balanced cr_balanced 0 sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6 mf=1
xn_balanced cr_balanced ph_balanced mid 0 sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xp_balanced cr_balanced phb_balanced mid vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
.ic v(cr_balanced)={vdd/2}

* balanced candidate, g
vph_balanced_g ph_balanced_g 0 pwl(0 0 0.2n 0 0.32n {vdd} 2.2n {vdd} 2.32n 0)
vphb_balanced_g phb_balanced_g 0 pwl(0 {vdd} 0.2n {vdd} 0.32n 0 2.2n 0 2.32n {vdd})
xca_balanced_g cr_balanced_g 0 sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6 mf=1
xcb_balanced_g cr_balanced_g 0 sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6 mf=1
xcc_balanced_g cr_balanced_g 0 sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6 mf=1
xcd_balanced_g cr_balanced_g 0 sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6 mf=1
xn_balanced_g cr_balanced_g ph_balanced_g mid 0 sky130_fd_pr__nfet_01v8_lvt w=50 l=0.15 ad=14.5 as=14.5 pd=100.58 ps=100.58
xp_balanced_g cr_balanced_g phb_balanced_g mid vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
.ic v(cr_balanced_g)={vdd/2}

.options method=gear reltol=1e-5 abstol=1e-14 chgtol=1e-17
.control
set num_threads=1
tran 1p 4n 0 5p

* step on cr as the gate opens, and gate charge drawn while it closes
meas tran closed_matrix find v(cr_matrix) at=2.15n
meas tran open_matrix find v(cr_matrix) at=3.9n
meas tran gate_n_matrix integ i(vph_matrix) from=0 to=2.1n
meas tran gate_p_matrix integ i(vphb_matrix) from=0 to=2.1n
let step_matrix_mv = 1000 * (open_matrix - closed_matrix)
let charge_n_matrix_fc = -1e15 * gate_n_matrix
let charge_p_matrix_fc = 1e15 * gate_p_matrix
echo "step_matrix_mv = $&step_matrix_mv"
echo "charge_n_matrix_fc = $&charge_n_matrix_fc"
echo "charge_p_matrix_fc = $&charge_p_matrix_fc"

meas tran closed_trial find v(cr_trial) at=2.15n
meas tran open_trial find v(cr_trial) at=3.9n
meas tran gate_n_trial integ i(vph_trial) from=0 to=2.1n
meas tran gate_p_trial integ i(vphb_trial) from=0 to=2.1n
let step_trial_mv = 1000 * (open_trial - closed_trial)
let charge_n_trial_fc = -1e15 * gate_n_trial
let charge_p_trial_fc = 1e15 * gate_p_trial
echo "step_trial_mv = $&step_trial_mv"
echo "charge_n_trial_fc = $&charge_n_trial_fc"
echo "charge_p_trial_fc = $&charge_p_trial_fc"

meas tran closed_balanced find v(cr_balanced) at=2.15n
meas tran open_balanced find v(cr_balanced) at=3.9n
meas tran gate_n_balanced integ i(vph_balanced) from=0 to=2.1n
meas tran gate_p_balanced integ i(vphb_balanced) from=0 to=2.1n
let step_balanced_mv = 1000 * (open_balanced - closed_balanced)
let charge_n_balanced_fc = -1e15 * gate_n_balanced
let charge_p_balanced_fc = 1e15 * gate_p_balanced
echo "step_balanced_mv = $&step_balanced_mv"
echo "charge_n_balanced_fc = $&charge_n_balanced_fc"
echo "charge_p_balanced_fc = $&charge_p_balanced_fc"

meas tran closed_balanced_g find v(cr_balanced_g) at=2.15n
meas tran open_balanced_g find v(cr_balanced_g) at=3.9n
meas tran gate_n_balanced_g integ i(vph_balanced_g) from=0 to=2.1n
meas tran gate_p_balanced_g integ i(vphb_balanced_g) from=0 to=2.1n
let step_balanced_g_mv = 1000 * (open_balanced_g - closed_balanced_g)
let charge_n_balanced_g_fc = -1e15 * gate_n_balanced_g
let charge_p_balanced_g_fc = 1e15 * gate_p_balanced_g
echo "step_balanced_g_mv = $&step_balanced_g_mv"
echo "charge_n_balanced_g_fc = $&charge_n_balanced_g_fc"
echo "charge_p_balanced_g_fc = $&charge_p_balanced_g_fc"
.endc
.end
