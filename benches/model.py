"""Model bench: the gm-cell and rotor block runs, then the real-number model on their figures."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
from crlpf_measure import decks, model  # noqa: E402
from crlpf_measure.stages import MeasurementError  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    decks.run(model.write_decks(folder), model.MINUTES)
    figures = model.block_figures(folder)
    results = model.model_figures(folder / "icarus", figures)
    print("note: gm-cell, bias and cmfb as transistors on two rotating Cr; extracted rotor and history from rotor_cr and share")
    for line in model.report(folder, figures, results):
        print(line)


try:
    main()
except MeasurementError as error:
    sys.exit(f"model: {error}")
