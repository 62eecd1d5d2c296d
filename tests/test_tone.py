import numpy as np
import pytest

from crlpf_measure import posts, stages
from crlpf_measure.rawfile import read_raw
from tests.cases import ideal_filter

FREQUENCY = 100e3
AMPLITUDE = 0.05
CUBIC = -4.0


def record(tmp_path, cubic=CUBIC, stop=14.01e-6):
    phases = int(round(stop / ideal_filter.PHASE))
    tone = ideal_filter.step_and_tone(phases, tone=AMPLITUDE, frequency=FREQUENCY)
    path = tmp_path / "tone.raw"
    ideal_filter.write_record(path, tone + cubic * tone ** 3)
    return read_raw(path)


def expected_hd3_dbc(cubic=CUBIC):
    a = ideal_filter.pole()
    poles, weights = [a] * 4, [1 - a] * 4
    fundamental, third = np.abs(stages.cascade_response(poles, weights, [FREQUENCY, 3 * FREQUENCY]))
    ratio = abs(cubic) * AMPLITUDE ** 2 / 4 / (1 + 0.75 * cubic * AMPLITUDE ** 2)
    return 20 * np.log10(ratio * third / fundamental)


def test_hd3_of_a_cubic_through_the_ideal_filter(tmp_path):
    figures = posts.tone_distortion(record(tmp_path), ideal_filter.VDD, FREQUENCY, 4e-6, 14e-6)
    assert figures["hd3_dbc"] == pytest.approx(expected_hd3_dbc(), abs=0.1)
    assert figures["hd2_dbc"] < -100
    assert figures["tone_in_mv"] == pytest.approx(1e3 * AMPLITUDE * (1 + 0.75 * CUBIC * AMPLITUDE ** 2), rel=1e-3)


def test_doubled_cubic_reads_6_db_higher(tmp_path):
    figures = posts.tone_distortion(record(tmp_path, cubic=2 * CUBIC), ideal_filter.VDD, FREQUENCY, 4e-6, 14e-6)
    assert figures["hd3_dbc"] == pytest.approx(expected_hd3_dbc(2 * CUBIC), abs=0.1)
    assert figures["hd3_dbc"] > expected_hd3_dbc() + 5.5


def test_window_of_part_of_a_period_fails(tmp_path):
    with pytest.raises(stages.MeasurementError, match="not whole periods"):
        posts.tone_distortion(record(tmp_path), ideal_filter.VDD, FREQUENCY, 4e-6, 12.5e-6)


def test_record_that_stops_short_fails(tmp_path):
    with pytest.raises(stages.MeasurementError):
        posts.tone_distortion(record(tmp_path, stop=10e-6), ideal_filter.VDD, FREQUENCY, 4e-6, 14e-6)
