"""Rejection bench: the tone run and its null run, side by side.

The sequencer's d_cosim instance does not survive an ngspice reset, so the
null run cannot follow the tone run in one session. Both transients run as
separate ngspice processes on the signoff header and netlist of the corner.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
from crlpf_measure import posts  # noqa: E402

DECK = ROOT / "benches" / "reject.sp"
DESIGN = ROOT / "build" / "rtl" / "crlpf_logic.vvp"
STEP_TIME = 1.1025e-6
STEP = 0.05
TONE = 0.1
FREQUENCY = 6e6
MINUTES = 110


def inline(path):
    """The deck with every $ROOT include pulled in, as signoff prepares a deck."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\s*\.include\s+\$ROOT/(\S+)", line, flags=re.I)
        if match:
            lines.extend(inline(ROOT / match.group(1)))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def write_deck(folder, tone):
    folder.mkdir(exist_ok=True)
    body = inline(DECK)
    title, body = body[0], body[1:]
    # ngspice lowers the case of sim_args, so the design is reached through a lower-case link
    body = [line.replace(f'"{DESIGN}"', '"./logic.vvp"') for line in body]
    body = [re.sub(r"^\.param tone=\S+", f".param tone={tone}", line) for line in body]
    body.insert(body.index(".control") + 1, "set num_threads=1")
    text = [title, f".include {os.environ['SIGNOFF_HEADER']}",
            f".include {os.environ['SIGNOFF_NETLIST']}"] + body
    link = folder / "logic.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(DESIGN)
    deck = folder / "reject.sp"
    deck.write_text("\n".join(text) + "\n")
    return deck


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    if not DESIGN.exists():
        raise SystemExit(f"{DESIGN} is missing: run make -C rtl")

    runs = []
    for name, tone in (("tone", TONE), ("null", 0)):
        deck = write_deck(folder / name, tone)
        log = open(folder / name / "run.log", "w")
        runs.append((name, log, subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder / name,
                                                 stdout=log, stderr=subprocess.STDOUT)))
    for name, log, process in runs:
        try:
            status = process.wait(timeout=MINUTES * 60)
        except subprocess.TimeoutExpired:
            process.kill()
            raise SystemExit(f"the {name} run had not finished after {MINUTES} minutes")
        log.close()
        text = (folder / name / "run.log").read_text(errors="replace")
        if status != 0 or re.search(r"^Error|mismatched XSPICE", text, flags=re.M):
            raise SystemExit(f"the {name} run failed, see {folder / name / 'run.log'}")

    figures = posts.rejection(folder / "tone" / "reject.raw", folder / "null" / "reject.raw", vdd, STEP_TIME, STEP,
                              STEP_TIME, TONE, FREQUENCY, periods=3)
    print("note: figures from transients of the whole filter, every analog block as transistors")
    for name in ("rejection_db", "null_db", "tone_output_uv", "step_level_mv"):
        print(f"{name} = {figures[name]:.5g}")


if __name__ == "__main__":
    main()
