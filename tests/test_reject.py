import numpy as np
import pytest

from crlpf_measure import posts, reject, stages
from tests.cases import ideal_filter

PHASES = 1000
TONE = 6e6


def output(inputs):
    return ideal_filter.pipeline(inputs, 4)[4]


def test_step_alone_reads_below_minus_70_db():
    inputs = ideal_filter.step_and_tone(PHASES, step=0.05, step_time=1e-6)
    instants = np.arange(PHASES) * ideal_filter.PHASE
    offset, _, amplitude = reject.tone_fit(instants, output(inputs), TONE, 3.1e-6, 3)
    assert 20 * np.log10(amplitude / offset) < -70


def test_tone_alone_returns_58_db():
    inputs = ideal_filter.step_and_tone(PHASES, tone=0.1, tone_time=1e-6)
    instants = np.arange(PHASES) * ideal_filter.PHASE
    _, _, amplitude = reject.tone_fit(instants, output(inputs), TONE, 3.1e-6, 3)
    dc_gain = ideal_filter.FRONT_GAIN
    assert reject.rejection_db(dc_gain, 1.0, amplitude, 0.1) == pytest.approx(58.0, abs=0.1)


def test_window_past_the_record_fails():
    instants = np.arange(100) * ideal_filter.PHASE
    with pytest.raises(stages.MeasurementError, match="before 6 periods"):
        reject.tone_fit(instants, np.zeros(100), TONE, 0.0, 6)


def test_inverted_reference_fails():
    with pytest.raises(stages.MeasurementError):
        reject.rejection_db(-0.1, 0.05, 1e-4, 0.1)


def test_bench_records_with_null_run(tmp_path):
    phases = 1000
    tone = ideal_filter.step_and_tone(phases, step=0.05, step_time=1.1e-6, tone=0.1, tone_time=1.1e-6)
    null = ideal_filter.step_and_tone(phases, step=0.05, step_time=1.1e-6)
    ideal_filter.write_record(tmp_path / "tone.raw", tone)
    ideal_filter.write_record(tmp_path / "null.raw", null)
    figures = posts.rejection(tmp_path / "tone.raw", tmp_path / "null.raw", ideal_filter.VDD,
                              1.1e-6, 0.05, 1.1e-6, 0.1, TONE, periods=3)
    assert figures["rejection_db"] == pytest.approx(58.0, abs=0.1)
    assert figures["null_db"] > 20


def test_null_run_with_the_tone_fails(tmp_path):
    tone = ideal_filter.step_and_tone(1000, step=0.05, step_time=1.1e-6, tone=0.1, tone_time=1.1e-6)
    ideal_filter.write_record(tmp_path / "tone.raw", tone)
    with pytest.raises(stages.MeasurementError, match="null run"):
        posts.rejection(tmp_path / "tone.raw", tmp_path / "tone.raw", ideal_filter.VDD,
                        1.1e-6, 0.05, 1.1e-6, 0.1, TONE, periods=3)
