.subckt crlpf_logic vdd vss clk en q0 q1 q2 q3 q4 q5 hq err

* input bridges
* One threshold at mid-supply, so that a slow edge never passes through x. Icarus takes 0 to x and x to 1 as two rising edges.
ainput [%vd(clk vss) %vd(en vss)] [clk_d en_d] crlpf_logic_in
.model crlpf_logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* sequencer, built by make -C rtl, with the clock-to-output delay of a library flop
* Icarus maps the outputs in port order with the most significant bit first, so q5 leads.
* en low at time 0 reaches the design without an event, so every output stays low until the first clock edge.
acore [clk_d en_d] [q5_d q4_d q3_d q2_d q1_d q0_d hq_d err_d] crlpf_logic_core
.model crlpf_logic_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/crlpf_logic.vvp"] delay=300p

* output bridges
* The high level is the corner's vdd, and it does not follow the supply pin during the ramp.
aoutput [q0_d q1_d q2_d q3_d q4_d q5_d hq_d err_d] [%vd(q0 vss) %vd(q1 vss) %vd(q2 vss) %vd(q3 vss) %vd(q4 vss) %vd(q5 vss) %vd(hq vss) %vd(err vss)] crlpf_logic_out
.model crlpf_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

.ends
