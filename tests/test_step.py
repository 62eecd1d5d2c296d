import numpy as np
import pytest

from crlpf_measure import posts, stages
from crlpf_measure.rawfile import RawFileError
from tests.cases import ideal_filter

NODES_ONE = [("v(gp)", "v(gn)"), ("v(h1p)", "v(h1n)")]
NODES_FOUR = NODES_ONE + [("v(h2p)", "v(h2n)"), ("v(h3p)", "v(h3n)"), ("v(outp)", "v(outn)")]


def run(tmp_path, nodes, **options):
    path = tmp_path / "step.raw"
    ideal_filter.write_step_record(path, stages_count=len(nodes) - 1, **options)
    return posts.step(path, ideal_filter.VDD, 2e-6, 1.5e-6, nodes)


def exact_bandwidth(a, count):
    # |H| of count equal stages falls to 1/sqrt(2)
    target = 2 ** (-0.5 / count)
    cosine = 1 - ((1 - a) ** 2 / target ** 2 - (1 - a) ** 2) / (2 * a)
    return np.arccos(cosine) / (2 * np.pi * ideal_filter.PHASE)


def test_first_order_pole_and_gain(tmp_path):
    figures = run(tmp_path, NODES_ONE)
    a = ideal_filter.pole()
    assert figures["poles"][0] == pytest.approx(a, abs=1e-9)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(ideal_filter.FRONT_GAIN), abs=1e-6)
    assert figures["bw_khz"] == pytest.approx(exact_bandwidth(a, 1) / 1e3, rel=1e-6)
    assert figures["fit_residual_pct"] < 1e-6
    assert figures["power_mw"] == pytest.approx(1.0, rel=1e-9)


def test_four_stages_give_500_khz(tmp_path):
    figures = run(tmp_path, NODES_FOUR)
    assert figures["bw_khz"] == pytest.approx(exact_bandwidth(ideal_filter.pole(), 4) / 1e3, rel=1e-6)
    assert figures["bw_khz"] == pytest.approx(500.0, abs=2.0)
    assert figures["fit_residual_pct"] < 1e-6


def test_swapped_phase_order_fails(tmp_path):
    with pytest.raises(stages.MeasurementError, match="not a stable low-pass pole"):
        run(tmp_path, NODES_FOUR, swap=True)


def test_doubled_cr_moves_gain_and_pole(tmp_path):
    nominal = run(tmp_path, NODES_ONE)
    doubled = run(tmp_path, NODES_ONE, rotating=2 * ideal_filter.ROTATING)
    assert nominal["gain_db"] - doubled["gain_db"] == pytest.approx(20 * np.log10(2), abs=1e-6)
    a = ideal_filter.pole(rotating=2 * ideal_filter.ROTATING)
    assert doubled["poles"][0] == pytest.approx(a, abs=1e-9)
    assert doubled["bw_khz"] / nominal["bw_khz"] > 1.9


def test_sign_flip_fails(tmp_path):
    with pytest.raises(stages.MeasurementError, match="sign"):
        run(tmp_path, NODES_FOUR, flip=True)


def test_truncated_raw_fails(tmp_path):
    path = tmp_path / "step.raw"
    ideal_filter.write_step_record(path)
    content = path.read_bytes()
    path.write_bytes(content[: len(content) - 8 * 37])
    with pytest.raises(RawFileError, match="truncated"):
        posts.step(path, ideal_filter.VDD, 2e-6, 1.5e-6, NODES_FOUR)


def test_garbled_header_fails(tmp_path):
    path = tmp_path / "step.raw"
    ideal_filter.write_step_record(path)
    content = path.read_bytes().replace(b"No. Points", b"No Points", 1)
    path.write_bytes(content)
    with pytest.raises(RawFileError):
        posts.step(path, ideal_filter.VDD, 2e-6, 1.5e-6, NODES_FOUR)


def test_missing_vector_fails(tmp_path):
    with pytest.raises(RawFileError, match="v\\(h9p\\)"):
        run(tmp_path, NODES_ONE + [("v(h9p)", "v(h9n)")])


def cascade(upstream, a, b, disturbance):
    output = np.zeros(len(upstream))
    for n in range(1, len(upstream)):
        output[n] = a * output[n - 1] + b * upstream[n - 1]
    return output + disturbance


def test_worst_residual_in_both_orders():
    count = 300
    upstream = np.ones(count)
    ripple = 0.01 * np.sin(np.arange(count))
    quiet = np.zeros(count)
    first_bad = [upstream, cascade(upstream, 0.9, 0.1, ripple)]
    first_bad.append(cascade(first_bad[1], 0.8, 0.2, quiet))
    second_bad = [upstream, cascade(upstream, 0.9, 0.1, quiet)]
    second_bad.append(cascade(second_bad[1], 0.8, 0.2, 3 * ripple))
    for records, noisy in ((first_bad, 1), (second_bad, 2)):
        residuals = [stages.fit_stage(records[k], records[k - 1])[2] for k in (1, 2)]
        figures = stages.step_figures(records, 1.0)
        assert figures["fit_residual_pct"] == pytest.approx(100 * residuals[noisy - 1])
        assert residuals[noisy - 1] > 10 * residuals[2 - noisy]
