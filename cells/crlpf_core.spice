.subckt crlpf_core vdd vss gp gn vcm h1p h2p h3p h4p h1n h2n h3n h4n
+ ph0 ph1 ph2 ph3 ph4 ph5 ph0_b ph1_b ph2_b ph3_b ph4_b ph5_b hold hold_b

* rotors
xrotorp vdd vss gp h1p h2p h3p h4p vcm ph0 ph1 ph2 ph3 ph4 ph5 ph0_b ph1_b ph2_b ph3_b ph4_b ph5_b crlpf_rotor
xrotorn vdd vss gn h1n h2n h3n h4n vcm ph0 ph1 ph2 ph3 ph4 ph5 ph0_b ph1_b ph2_b ph3_b ph4_b ph5_b crlpf_rotor

* history capacitors
xhistoryp vdd vss h1p h2p h3p h4p vcm hold hold_b crlpf_history
xhistoryn vdd vss h1n h2n h3n h4n vcm hold hold_b crlpf_history
.ends crlpf_core
