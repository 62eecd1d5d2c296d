import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from crlpf_measure import posts  # noqa: E402
from crlpf_measure.rawfile import read_raw  # noqa: E402
from crlpf_measure.stages import MeasurementError  # noqa: E402

# hold falls near 1.02 us, so the histories have settled for three microseconds by the window
FREQUENCY = 100e3
WINDOW = (4.0e-6, 14.0e-6)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    figures = posts.tone_distortion(read_raw(folder / "tone.raw"), float(os.environ["SIGNOFF_VDD"]),
                                    FREQUENCY, *WINDOW)
    print("note: figures from a transient of the whole filter, every analog block as transistors")
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    print(f"cpu_s = {posts.printed(folder / 'run.log', 'cpu_s'):.0f}")


try:
    main()
except MeasurementError as error:
    sys.exit(f"tone_post: {error}")
