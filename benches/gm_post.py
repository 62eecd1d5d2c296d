import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from crlpf_measure import blocks  # noqa: E402
from crlpf_measure.stages import MeasurementError  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR not set")

    # hd3 of the 100 kHz tone, two periods from 13 us
    tone = blocks.tone_figures(blocks.read_table(os.path.join(folder, "gm_tone.txt")))
    print(f"tone_out_mv = {tone['tone_out_mv']:.4f}")
    print(f"hd2_dbc = {tone['hd2_dbc']:.2f}")
    print(f"hd3_dbc = {tone['hd3_dbc']:.2f}")
    print(f"tone_fit_residual_uv = {tone['tone_fit_residual_uv']:.3f}")

    # noise by device group, input referred through inoise/onoise
    table = blocks.read_table(os.path.join(folder, "gm_noise.txt"))
    density = blocks.noise_groups(table)
    frequency = table["frequency"]
    for group, values in density.items():
        for target in blocks.NOISE_POINTS:
            value = blocks.spot_density(frequency, values, target)
            print(f"{group}_nv_{int(round(target / 1e3))}k = {value * 1e9:.3f}")
        print(f"{group}_nv_band = {blocks.band_rms(frequency, values) * 1e9:.3f}")


try:
    main()
except MeasurementError as error:
    sys.exit(f"gm_post: {error}")
