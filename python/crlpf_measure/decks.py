"""Whole-filter decks run by a command bench, on the signoff header and netlist of the run.

The sequencer's d_cosim instance does not survive an ngspice reset, so each
transient of a bench runs as an ngspice process of its own.
"""

import os
import re
import subprocess
from pathlib import Path

from .accuracy import VARIANTS, with_tolerances

ROOT = Path(__file__).resolve().parents[2]
DESIGN = ROOT / "build" / "rtl" / "crlpf_logic.vvp"


def inline(path, provided=()):
    """The deck with every $ROOT include pulled in, as signoff prepares a deck.

    An include of cells/NAME.spice is dropped when NAME is in provided, because
    the run's netlist already holds that block.
    """
    lines = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\s*\.include\s+\$ROOT/(\S+)", line, flags=re.I)
        if match and Path(match.group(1)).parent.name == "cells" and Path(match.group(1)).stem in provided:
            continue
        if match:
            lines.extend(inline(ROOT / match.group(1), provided))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def netlist_blocks(path):
    """Names of the subcircuits that a netlist defines."""
    return set(re.findall(r"^\s*\.subckt\s+(\S+)", Path(path).read_text(), flags=re.I | re.M))


def write(deck, folder, replace=(), tolerances=None):
    """Writes deck into folder with the header and netlist of the run, and returns its path.

    replace holds (pattern, text) pairs applied to each line, and tolerances
    names a variant of accuracy.VARIANTS for the tolerance comparison.
    """
    folder.mkdir(parents=True, exist_ok=True)
    body = inline(deck, netlist_blocks(os.environ["SIGNOFF_NETLIST"]))
    cosim = any(f'"{DESIGN}"' in line for line in body)
    if cosim and not DESIGN.exists():
        raise SystemExit(f"{DESIGN} is missing: run make -C rtl")
    title, body = body[0], body[1:]
    # ngspice lowers the case of sim_args, so the design is reached through a lower-case link
    body = [line.replace(f'"{DESIGN}"', '"./logic.vvp"') for line in body]
    for pattern, text in replace:
        body = [re.sub(pattern, text, line) for line in body]
    body.insert(body.index(".control") + 1, "set num_threads=1")
    text = "\n".join([title, f".include {os.environ['SIGNOFF_HEADER']}",
                      f".include {os.environ['SIGNOFF_NETLIST']}"] + body) + "\n"
    if tolerances:
        text = with_tolerances(text, VARIANTS[tolerances])
    link = folder / "logic.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    if cosim:
        link.symlink_to(DESIGN)
    path = folder / Path(deck).name
    path.write_text(text)
    return path


def run(decks, minutes):
    """Runs each deck in its own folder, side by side, and fails on any ngspice error."""
    runs = []
    for deck in decks:
        log = open(deck.parent / "run.log", "w")
        runs.append((deck, log, subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent,
                                                 stdout=log, stderr=subprocess.STDOUT)))
    for deck, log, process in runs:
        try:
            status = process.wait(timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            process.kill()
            raise SystemExit(f"{deck} had not finished after {minutes} minutes")
        finally:
            log.close()
        text = (deck.parent / "run.log").read_text(errors="replace")
        if status != 0 or re.search(r"^Error|mismatched XSPICE", text, flags=re.M):
            raise SystemExit(f"{deck} failed, see {deck.parent / 'run.log'}")
