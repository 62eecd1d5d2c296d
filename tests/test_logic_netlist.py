import importlib.util
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/missing")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"



def design(cells):
    """A yosys JSON module with the sequencer's ports and the given cells."""
    ports = {
        "clk": {"direction": "input", "bits": [2]},
        "en": {"direction": "input", "bits": [3]},
        "q": {"direction": "output", "bits": [4, 5, 6, 7, 8, 9]},
        "hq": {"direction": "output", "bits": [10]},
        "err": {"direction": "output", "bits": [11]},
    }
    return {"modules": {"crlpf_logic": {"ports": ports, "netnames": {"run": {"bits": [20]}},
                                         "cells": {f"cell{k}": cell for k, cell in enumerate(cells)}}}}


# yosys lists a cell's pins in Liberty order, Q before RESET_B
FLOP = {"type": "sky130_fd_sc_hd__dfrtp_1", "connections": {"CLK": [2], "D": ["1"], "Q": [4], "RESET_B": [20]}}
SET_FLOP = {"type": "sky130_fd_sc_hd__dfstp_1", "connections": {"CLK": [2], "D": [5], "Q": [10], "SET_B": [3]}}
GATE = {"type": "sky130_fd_sc_hd__nor3b_1", "connections": {"A": [6], "B": [7], "C_N": [8], "Y": [9]}}
ERROR_FLOP = {"type": "sky130_fd_sc_hd__dfrtp_1", "connections": {"CLK": [2], "D": [4], "Q": [11], "RESET_B": [20]}}
CELLS = [FLOP, SET_FLOP, GATE, ERROR_FLOP]


def instances(text):
    """Nets of each instance, keyed by the net on its last pin."""
    return {line.split()[-2]: line.split()[1:-1] for line in text.splitlines() if line.startswith("x")}


@pytest.fixture(scope="module")
def kit_text():
    if not KIT.exists():
        pytest.fail(f"the kit's standard-cell netlist is missing: {KIT}")
    return KIT.read_text()


def test_pins_follow_the_kit_subckt_line(kit_text):
    placed = instances(cells_netlist.netlist(design(CELLS), kit_text))
    # order written out from the kit's .subckt lines
    assert placed["q0"] == ["clk", "vdd", "run", "vss", "vss", "vdd", "vdd", "q0"]
    assert placed["hq"] == ["clk", "q1", "en", "vss", "vss", "vdd", "vdd", "hq"]
    assert placed["q5"] == ["q2", "q3", "q4", "vss", "vss", "vdd", "vdd", "q5"]


def load(path):
    spec = importlib.util.spec_from_file_location(f"cells_netlist_{path.parent.parent.name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


cells_netlist = load(ROOT / "rtl" / "cells_netlist.py")


def test_swapped_pin_is_caught(kit_text, tmp_path):
    (tmp_path / "rtl").mkdir()
    shutil.copy(ROOT / "rtl" / "cells_netlist.py", tmp_path / "rtl")
    subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests" / "faults" / "netlist_pin_order.patch")],
                   cwd=tmp_path, check=True)
    planted = load(tmp_path / "rtl" / "cells_netlist.py")
    placed = instances(planted.netlist(design(CELLS), kit_text))
    assert placed.get("q0") != ["clk", "vdd", "run", "vss", "vss", "vdd", "vdd", "q0"]


def test_every_transistor_gets_junctions(kit_text):
    text = cells_netlist.netlist(design(CELLS), kit_text)
    fets = [line for line in text.splitlines() if line.startswith("X")]
    assert len(fets) > 20
    for line in fets:
        assert all(f" {key}=" in line for key in ("w", "l", "ad", "as", "pd", "ps"))
    first = next(line for line in fets if "w=0.42 " in line)
    assert "ad=0.1218" in first and "pd=1.42" in first


def test_clock_net_gets_the_clock_wire(kit_text):
    text = cells_netlist.netlist(design(CELLS), kit_text)
    wires = {line.split()[1]: line.split()[3] for line in text.splitlines() if line.startswith("cw")}
    assert wires["clk"] == "100f"
    assert wires["q0"] == "5f"


def test_missing_pin_fails(kit_text):
    broken = {"type": FLOP["type"], "connections": {"CLK": [2], "D": [5], "Q": [4]}}
    with pytest.raises(cells_netlist.NetlistError, match="pins"):
        cells_netlist.netlist(design([broken, SET_FLOP, GATE, ERROR_FLOP]), kit_text)


def test_unknown_cell_fails(kit_text):
    with pytest.raises(cells_netlist.NetlistError, match="not in the kit"):
        cells_netlist.netlist(design([{"type": "sky130_fd_sc_hd__nosuch_1", "connections": {}}]), kit_text)


def test_undriven_bit_fails(kit_text):
    broken = {"type": FLOP["type"], "connections": dict(FLOP["connections"], D=["x"])}
    with pytest.raises(cells_netlist.NetlistError, match="undefined"):
        cells_netlist.netlist(design([broken, SET_FLOP, GATE, ERROR_FLOP]), kit_text)


def test_unreached_port_fails(kit_text):
    with pytest.raises(cells_netlist.NetlistError, match="err"):
        cells_netlist.netlist(design([FLOP, SET_FLOP, GATE]), kit_text)


def test_garbled_transistor_line_fails():
    with pytest.raises(cells_netlist.NetlistError):
        cells_netlist.with_diffusion("X0 a b c d sky130_fd_pr__nfet_01v8 w=0.42")
