"""Rejection bench: the tone run and its null run, side by side.

The sequencer's d_cosim instance does not survive an ngspice reset, so the
null run cannot follow the tone run in one session. Both transients run as
separate ngspice processes on the signoff header and netlist of the corner.
"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
from crlpf_measure import decks, posts  # noqa: E402

DECK = ROOT / "benches" / "reject.sp"
STEP_TIME = 1.1025e-6
STEP = 0.05
TONE = 0.1
FREQUENCY = 6e6
MINUTES = 110


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    decks.run([decks.write(DECK, folder / name, [(r"^\.param tone=\S+", f".param tone={tone}")])
               for name, tone in (("tone", TONE), ("null", 0))], MINUTES)

    figures = posts.rejection(folder / "tone" / "reject.raw", folder / "null" / "reject.raw", vdd, STEP_TIME, STEP,
                              STEP_TIME, TONE, FREQUENCY, periods=3)
    print("note: figures from transients of the whole filter, every analog block as transistors")
    for name in ("rejection_db", "null_db", "tone_output_uv", "step_level_mv"):
        print(f"{name} = {figures[name]:.5g}")


if __name__ == "__main__":
    main()
