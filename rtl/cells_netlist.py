"""Writes the synthesised sequencer as a SPICE netlist of the kit's standard cells.

    python3 cells_netlist.py NETLIST.json KIT.spice OUTPUT.spice

NETLIST.json is the yosys JSON of crlpf_logic mapped to sky130_fd_sc_hd.
Instance pins follow each cell's .subckt line in the kit, matched by name,
because yosys lists a cell's pins in Liberty order (Q before RESET_B in
sky130_fd_sc_hd__dfrtp_1) and a pin in the wrong place still simulates.
"""

import json
import re
import sys
from pathlib import Path

TOP = "crlpf_logic"
PORTS = ["vdd", "vss", "clk", "en", "q0", "q1", "q2", "q3", "q4", "q5", "hq", "err"]
SUPPLY_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CONSTANTS = {"0": "vss", "1": "vdd"}

# wire estimates: 100 fF of clock wiring, 5 fF on every other net of a 49 by 49 um block
CLOCK_WIRE = "100f"
NET_WIRE = "5f"

# diffusion of the project's hand-drawn cells: 0.29 um past the gate on each side
DIFFUSION = 0.29

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class NetlistError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise NetlistError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def kit_cells(text, names):
    """The .subckt pins and body lines of each named cell in the kit's netlist."""
    cells = {}
    for name in names:
        match = re.search(rf"^\.subckt {re.escape(name)} (.*?)\n(.*?)^\.ends", text, flags=re.M | re.S)
        if not match:
            raise NetlistError(f"{name} is not in the kit's netlist")
        cells[name] = (match.group(1).split(), [line for line in match.group(2).splitlines() if line.strip()])
    return cells


def with_diffusion(line):
    """A kit MOSFET line with w and l in um and ad, as, pd, ps added."""
    fields = line.split()
    if len(fields) != 8 or not fields[0].upper().startswith("X") or "fet" not in fields[5]:
        raise NetlistError(f"not a MOSFET line of the kit: {line!r}")
    parameters = dict(field.split("=", 1) for field in fields[6:])
    if set(parameters) != {"w", "l"}:
        raise NetlistError(f"unexpected parameters: {line!r}")
    # the kit's lengths are in um, written with a u suffix (w=420000u is 0.42 um)
    width = number(parameters["w"])
    length = number(parameters["l"])
    area = width * DIFFUSION
    perimeter = 2 * width + 2 * DIFFUSION
    return (" ".join(fields[:6]) + f" w={width:.4g} l={length:.4g} ad={area:.4g} as={area:.4g}"
            f" pd={perimeter:.4g} ps={perimeter:.4g}")


def net_names(module):
    names = {}
    ports = module["ports"]
    for name, port in ports.items():
        bits = port["bits"]
        for index, bit in enumerate(bits):
            names[bit] = f"{name}{index}" if len(bits) > 1 else name
    for name, net in sorted(module["netnames"].items()):
        if name.startswith("$"):
            continue
        bits = net["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in names:
                names[bit] = f"{name}{index}" if len(bits) > 1 else name
    return names


def instance_nets(cell, pins, names):
    """Nets in the order of the cell's .subckt pins, each pin found by its name."""
    connections = cell["connections"]
    signal_pins = [pin for pin in pins if pin not in SUPPLY_PINS]
    if sorted(signal_pins) != sorted(connections):
        raise NetlistError(f"{cell['type']}: pins {sorted(connections)} against the kit's {sorted(signal_pins)}")
    nets = []
    for pin in pins:
        if pin in SUPPLY_PINS:
            nets.append(SUPPLY_PINS[pin])
            continue
        bits = connections[pin]
        if len(bits) != 1:
            raise NetlistError(f"{cell['type']}.{pin} is {len(bits)} bits wide")
        bit = bits[0]
        if bit in CONSTANTS:
            nets.append(CONSTANTS[bit])
        elif isinstance(bit, int):
            nets.append(names.setdefault(bit, f"n{bit}"))
        else:
            raise NetlistError(f"{cell['type']}.{pin} is undefined ({bit!r})")
    return nets


def netlist(design, kit_text):
    module = design["modules"][TOP]
    names = net_names(module)
    cells = list(module["cells"].values())
    kit = kit_cells(kit_text, sorted({cell["type"] for cell in cells}))

    lines = [f"* {TOP} mapped to sky130_fd_sc_hd, written by rtl/cells_netlist.py from the yosys netlist", ""]
    lines.append("* kit cells used, with ad, as, pd and ps added to each transistor")
    for name, (pins, body) in kit.items():
        lines.append(f".subckt {name} {' '.join(pins)}")
        lines.extend(with_diffusion(line) for line in body)
        lines.append(".ends")
        lines.append("")

    lines.append(f".subckt {TOP}_cells {' '.join(PORTS)}")
    used = set()
    clock_nets = set()
    for index, cell in enumerate(cells):
        pins = kit[cell["type"]][0]
        nets = instance_nets(cell, pins, names)
        lines.append(f"x{index} {' '.join(nets)} {cell['type']}")
        used.update(nets)
        if "CLK" in cell["connections"]:
            clock_nets.add(nets[pins.index("CLK")])
    missing = [port for port in PORTS if port not in used]
    if missing:
        raise NetlistError(f"ports that no cell reaches: {missing}")

    lines.append("")
    lines.append("* wire estimates")
    for index, net in enumerate(sorted(used - {"vdd", "vss"})):
        lines.append(f"cw{index} {net} vss {CLOCK_WIRE if net in clock_nets else NET_WIRE}")
    lines.append(f".ends {TOP}_cells")
    return "\n".join(lines) + "\n"


def main():
    design_path, kit_path, output_path = sys.argv[1:]
    text = netlist(json.loads(Path(design_path).read_text()), Path(kit_path).read_text())
    Path(output_path).write_text(text)


if __name__ == "__main__":
    try:
        main()
    except NetlistError as error:
        raise SystemExit(f"cells_netlist.py: {error}")
