"""Node names and instants shared by the whole-filter decks and their posts."""

ENABLE = 102.5e-9
RECORD = 1.5e-6

STAGE_NODES = [
    ("v(xdut.gp)", "v(xdut.gn)"),
    ("v(xdut.h1p)", "v(xdut.h1n)"),
    ("v(xdut.h2p)", "v(xdut.h2n)"),
    ("v(xdut.h3p)", "v(xdut.h3n)"),
    ("v(outp)", "v(outn)"),
]

GATE_BIAS = [
    ("v(xdut.xgm.gate_np)", "v(xdut.vbn)"),
    ("v(xdut.xgm.gate_nn)", "v(xdut.vbn)"),
    ("v(xdut.xgm.gate_pp)", "v(xdut.vbp)"),
    ("v(xdut.xgm.gate_pn)", "v(xdut.vbp)"),
]
