import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from crlpf_measure import blocks  # noqa: E402
from crlpf_measure.stages import MeasurementError  # noqa: E402

FIRST_EDGE = 7e-9
WINDOW = (2e-6, 12e-6)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    table = blocks.read_table(folder / "matrix_tone.txt", min_rows=1000)
    for name, figures in blocks.matrix_tone_figures(table, FIRST_EDGE, WINDOW).items():
        for key, value in figures.items():
            print(f"{name}_{key} = {value:.5g}")


try:
    main()
except MeasurementError as error:
    sys.exit(f"matrix_tone_post: {error}")
