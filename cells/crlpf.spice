.subckt crlpf vdd vss inp inn outp outn ibias clk en err

* sequencer
xlogic vdd vss clk en q0 q1 q2 q3 q4 q5 hq err crlpf_logic
xphases vdd vss q0 q1 q2 q3 q4 q5 hq ph0 ph1 ph2 ph3 ph4 ph5 ph0_b ph1_b ph2_b ph3_b ph4_b ph5_b
+ hold hold_b crlpf_phases

* bias and transconductor
xbias vdd vss ibias en hold vbn vbp vtail vcm vcmref crlpf_bias
xgm vdd vss en inp inn gp gn vbn vbp vcmfb hold hold_b crlpf_gm
xcmfb vdd vss gp gn h1p h1n vcmref vtail vcmfb crlpf_cmfb

* filter core
xcore vdd vss gp gn vcm h1p h2p h3p outp h1n h2n h3n outn
+ ph0 ph1 ph2 ph3 ph4 ph5 ph0_b ph1_b ph2_b ph3_b ph4_b ph5_b hold hold_b crlpf_core
.ends crlpf
