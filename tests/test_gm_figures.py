import math

import numpy as np
import pytest

from crlpf_measure import blocks
from crlpf_measure.stages import MeasurementError
from tests.cases.block_records import figures, noise_table, run_post, tone_table, write_noise_table, write_table

# fundamental 50 mV, hd2 -80 dBc, hd3 -60 dBc
AMPLITUDES = [50e-3, 5e-6, 50e-6, 0.0, 1e-6]


def test_harmonic_fit_amplitudes():
    rng = np.random.default_rng(7)
    time = np.arange(0, 20e-6, 2e-9)
    signal = 0.2 + 1e3 * time
    for k, amplitude in enumerate(AMPLITUDES, 1):
        signal = signal + amplitude * np.cos(2 * np.pi * k * 100e3 * time - 0.7 * k)
    noise = 1e-6 * rng.standard_normal(len(time))
    amplitudes, residual = blocks.harmonic_fit(time, signal + noise, 100e3)
    assert amplitudes[0] == pytest.approx(50e-3, rel=1e-6)
    assert amplitudes[1] == pytest.approx(5e-6, abs=1e-7)
    assert amplitudes[2] == pytest.approx(50e-6, abs=1e-7)
    assert amplitudes[3] < 1e-7
    assert residual == pytest.approx(1e-6, rel=0.05)


def test_tone_figures_in_the_window():
    values = blocks.tone_figures(tone_table(AMPLITUDES))
    assert values["tone_out_mv"] == pytest.approx(50.0, rel=1e-6)
    assert values["hd2_dbc"] == pytest.approx(-80.0, abs=0.01)
    assert values["hd3_dbc"] == pytest.approx(-60.0, abs=0.01)
    assert values["tone_fit_residual_uv"] < 1e-3


def test_tone_sign_of_output_does_not_matter():
    table = tone_table(AMPLITUDES)
    table["v(gp)"], table["v(gn)"] = table["v(gn)"], table["v(gp)"]
    assert blocks.tone_figures(table)["hd3_dbc"] == pytest.approx(-60.0, abs=0.01)


def test_short_transient_fails():
    with pytest.raises(MeasurementError, match="does not cover 13 to 33 us"):
        blocks.tone_figures(tone_table(AMPLITUDES, stop=30e-6))


def flat(level):
    return lambda frequency: np.full_like(frequency, level)


def flicker(level_at_10k):
    return lambda frequency: level_at_10k * np.sqrt(10e3 / frequency)


DEVICES = {
    "onoise.m.xgm.xmnn.msky130_fd_pr__nfet_01v8_lvt.1overf": flicker(30e-9),
    "onoise.m.xgm.xmnp.msky130_fd_pr__nfet_01v8_lvt.1overf": flicker(40e-9),
    "onoise.m.xgm.xmnn.msky130_fd_pr__nfet_01v8_lvt.id": flat(12e-9),
    "onoise.m.xgm.xmnp.msky130_fd_pr__nfet_01v8_lvt.id": flat(16e-9),
    "onoise.m.xgm.xmnn.msky130_fd_pr__nfet_01v8_lvt": flat(99e-9),
    "onoise.m.xgm.xmpn.msky130_fd_pr__pfet_01v8.1overf": flicker(10e-9),
    "onoise.m.xgm.xmpn.msky130_fd_pr__pfet_01v8.id": flat(6e-9),
    "onoise.m.xgm.xmcn.msky130_fd_pr__nfet_01v8.1overf": flat(3e-9),
    "onoise.m.xgm.xmcn.msky130_fd_pr__nfet_01v8.id": flat(4e-9),
    "onoise_r.xgm.xrbnn.rbody_thermal": flat(8e-9),
    "onoise_r.xgm.xrbnn.rbody_1overf": flat(1e-6),
    "onoise.m.xgm.xswnn.msky130_fd_pr__nfet_01v8.id": flat(1e-6),
}


def test_groups_are_referred_to_the_input():
    table = noise_table(DEVICES, refer=0.5, total=flat(200e-9))
    density = blocks.noise_groups(table)
    frequency = table["frequency"]
    assert list(density) == list(blocks.NOISE_GROUPS) + ["total"]
    assert blocks.spot_density(frequency, density["nmos_flicker"], 10e3) == pytest.approx(25e-9, rel=1e-9)
    assert blocks.spot_density(frequency, density["nmos_thermal"], 100e3) == pytest.approx(10e-9, rel=1e-9)
    assert blocks.spot_density(frequency, density["pmos_thermal"], 501.2e3) == pytest.approx(3e-9, rel=1e-9)
    assert blocks.spot_density(frequency, density["cmtrim"], 100e3) == pytest.approx(2.5e-9, rel=1e-9)
    assert blocks.spot_density(frequency, density["rb"], 100e3) == pytest.approx(4e-9, rel=1e-9)
    assert blocks.spot_density(frequency, density["total"], 100e3) == pytest.approx(100e-9, rel=1e-9)


def test_band_rms_of_known_densities():
    frequency = 10 ** (np.arange(61) / 20) * 1e3
    assert blocks.band_rms(frequency, np.full(61, 7e-9)) == pytest.approx(7e-9, rel=1e-12)
    # 1/f power: c^2 ln(f2/f1) / (f2 - f1), 20 points a decade keep the trapezoid within 0.2 %
    low, high = frequency[20], frequency[54]
    exact = 30e-9 * math.sqrt(10e3 * math.log(high / low) / (high - low))
    assert blocks.band_rms(frequency, 30e-9 * np.sqrt(10e3 / frequency)) == pytest.approx(exact, rel=2e-3)


def test_band_that_stops_short_fails():
    frequency = 10 ** (np.arange(51) / 20) * 1e3
    with pytest.raises(MeasurementError, match="span 1e\\+04 to 3.162e\\+05 Hz, not 9990 to 5.012e\\+05"):
        blocks.band_rms(frequency, np.full(51, 7e-9))


def test_missing_spot_point_fails():
    frequency = 10 ** (np.arange(40) / 20) * 1e3
    with pytest.raises(MeasurementError, match="no point at 100000.0 Hz"):
        blocks.spot_density(frequency, np.ones(40), 100e3)


def test_missing_group_fails():
    devices = {name: density for name, density in DEVICES.items() if ".xrb" not in name}
    with pytest.raises(MeasurementError, match="no vectors for rb"):
        blocks.noise_groups(noise_table(devices))


def test_post_prints_the_figures(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / "gm_tone.txt", tone_table(AMPLITUDES))
    write_noise_table(tmp_path / "gm_noise.txt", noise_table(DEVICES, refer=0.5, total=flat(200e-9)))
    message, output, _ = run_post("gm_post.py", tmp_path, monkeypatch, capsys)
    assert message is None
    values = figures(output)
    assert len(values) == 4 + 7 * 4
    assert values["tone_out_mv"] == "50.0000"
    assert values["hd2_dbc"] == "-80.00"
    assert values["hd3_dbc"] == "-60.00"
    assert values["nmos_flicker_nv_10k"] == "25.000"
    assert values["nmos_thermal_nv_band"] == "10.000"
    assert values["total_nv_501k"] == "100.000"


def test_post_fails_without_noise_file(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / "gm_tone.txt", tone_table(AMPLITUDES))
    message, _, _ = run_post("gm_post.py", tmp_path, monkeypatch, capsys)
    assert message.startswith("gm_post: ") and "gm_noise.txt: cannot be read" in message


def test_post_fails_on_garbled_tone(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / "gm_tone.txt", tone_table(AMPLITUDES))
    text = (tmp_path / "gm_tone.txt").read_text().splitlines()
    text[5000] = text[5000].replace("e-", "x-", 1)
    (tmp_path / "gm_tone.txt").write_text("\n".join(text) + "\n")
    message, output, _ = run_post("gm_post.py", tmp_path, monkeypatch, capsys)
    assert "gm_tone.txt:5001: not a number" in message
    assert output == ""
