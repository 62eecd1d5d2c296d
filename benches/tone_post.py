import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from crlpf_measure import blocks, posts, stages  # noqa: E402
from crlpf_measure.rawfile import read_raw, vector  # noqa: E402
from crlpf_measure.stages import MeasurementError  # noqa: E402

# hold falls near 1.02 us, so the histories have settled for three microseconds by the window
FREQUENCY = 100e3
WINDOW = (4.0e-6, 14.0e-6)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = read_raw(folder / "tone.raw")
    time = vector(data, "time")
    edges = stages.rising_edges(time, vector(data, "v(clk)"), vdd / 2)
    ends = edges[(edges >= WINDOW[0]) & (edges < WINDOW[1])]
    if len(ends) != round((WINDOW[1] - WINDOW[0]) / stages.PHASE_SECONDS):
        raise MeasurementError(f"{len(ends)} phase ends in the window, not one whole period")

    output = stages.sample(time, vector(data, "v(outp)") - vector(data, "v(outn)"), ends)
    source = stages.sample(time, vector(data, "v(inp)") - vector(data, "v(inn)"), ends)
    amplitudes, residual = blocks.harmonic_fit(ends, output, FREQUENCY)
    tone_in, _ = blocks.harmonic_fit(ends, source, FREQUENCY, harmonics=1)
    if amplitudes[0] <= 0 or tone_in[0] <= 0:
        raise MeasurementError("the tone is not in the output")

    print("note: figures from a transient of the whole filter, every analog block as transistors")
    print(f"tone_in_mv = {1e3 * tone_in[0]:.5g}")
    print(f"tone_out_mv = {1e3 * amplitudes[0]:.5g}")
    print(f"tone_gain_db = {20 * math.log10(amplitudes[0] / tone_in[0]):.4f}")
    print(f"hd2_dbc = {20 * math.log10(amplitudes[1] / amplitudes[0]):.2f}")
    print(f"hd3_dbc = {20 * math.log10(amplitudes[2] / amplitudes[0]):.2f}")
    print(f"fit_residual_uv = {1e6 * residual:.3f}")
    print(f"cpu_s = {posts.printed(folder / 'run.log', 'cpu_s'):.0f}")


try:
    main()
except MeasurementError as error:
    sys.exit(f"tone_post: {error}")
