import math

import numpy as np
import pytest

from crlpf_measure import model, stages
from crlpf_measure.stages import MeasurementError
from tests.cases import ideal_filter

# a tenth of the model_agreement row's 4 %
BANDWIDTH_SHARE = 0.004

IDEAL = {
    "GM": ideal_filter.FRONT_GAIN * ideal_filter.ROTATING / model.PHASE,
    "CR": ideal_filter.ROTATING,
    "CH1": ideal_filter.HISTORY,
    "CH2": ideal_filter.HISTORY,
    "CH3": ideal_filter.HISTORY,
    "CH4": ideal_filter.HISTORY,
    "K3": 0.0,
}


def known_bandwidth(count):
    return stages.bandwidth([ideal_filter.pole()] * count) / 1e3


def step_inputs(settle=60, record=300, step=model.STEP):
    return np.concatenate((np.zeros(settle), np.full(record, step)))


def first_order(outputs, settle=60, step=model.STEP):
    records = [outputs[name][settle:] - np.mean(outputs[name][settle - 6:settle]) for name in ("g", "h1")]
    return stages.step_figures(records, step)


# the recursion against the ideal filter, phase by phase

@pytest.mark.parametrize("stages_count", [1, 4])
def test_outputs_follow_the_ideal_filter(tmp_path, stages_count):
    inputs = ideal_filter.step_and_tone(600, step=0.05, step_time=0.3e-6, tone=0.02, tone_time=1e-6,
                                        frequency=2e6)
    outputs = model.run_model(tmp_path, IDEAL, inputs)
    expected = ideal_filter.pipeline(inputs, stages_count)
    for k, name in enumerate(["g", "h1", "h2", "h3", "h4"][: stages_count + 1]):
        assert outputs[name] == pytest.approx(expected[k], rel=1e-9, abs=1e-12)


def test_four_stage_pole_gain_and_bandwidth(tmp_path):
    figures = model.step_run(tmp_path, IDEAL)
    assert figures["poles"] == pytest.approx([ideal_filter.pole()] * 4, abs=1e-6)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(ideal_filter.FRONT_GAIN), abs=1e-4)
    assert figures["bw_khz"] == pytest.approx(known_bandwidth(4), rel=BANDWIDTH_SHARE / 10)


def test_first_order_pole_gain_and_bandwidth(tmp_path):
    figures = first_order(model.run_model(tmp_path, IDEAL, step_inputs()))
    assert figures["poles"][0] == pytest.approx(ideal_filter.pole(), abs=1e-6)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(ideal_filter.FRONT_GAIN), abs=1e-4)
    assert figures["bw_khz"] == pytest.approx(known_bandwidth(1), rel=BANDWIDTH_SHARE / 10)


# planted faults in the model's inputs

def test_doubled_cr_moves_the_bandwidth(tmp_path):
    figures = model.step_run(tmp_path, {**IDEAL, "CR": 2 * ideal_filter.ROTATING})
    assert abs(figures["bw_khz"] / known_bandwidth(4) - 1) > BANDWIDTH_SHARE


def test_doubled_cr_moves_the_first_order_bandwidth(tmp_path):
    figures = first_order(model.run_model(tmp_path, {**IDEAL, "CR": 2 * ideal_filter.ROTATING},
                                          step_inputs()))
    assert abs(figures["bw_khz"] / known_bandwidth(1) - 1) > BANDWIDTH_SHARE


def test_swapped_phase_order_moves_the_figures(tmp_path):
    inputs = step_inputs()
    rings = model.ring(len(inputs), order=[0, 2, 1, 3, 4, 5])
    outputs = model.run_model(tmp_path, IDEAL, inputs, rings)
    records = [outputs[name][60:] - np.mean(outputs[name][54:60]) for name in ("g", "h1", "h2", "h3", "h4")]
    figures = stages.step_figures(records, model.STEP)
    assert abs(figures["bw_khz"] / known_bandwidth(4) - 1) > BANDWIDTH_SHARE


def test_sign_flip_in_the_input_fails(tmp_path):
    outputs = model.run_model(tmp_path, IDEAL, -step_inputs())
    records = [outputs[name][60:] - np.mean(outputs[name][54:60]) for name in ("g", "h1", "h2", "h3", "h4")]
    with pytest.raises(MeasurementError, match="inverts"):
        stages.step_figures(records, model.STEP)


def test_ring_that_is_not_one_hot_completes_nothing(tmp_path):
    inputs = np.full(12, 0.05)
    rings = model.ring(12)
    rings[6] = 0b000011
    rings[7] = 0
    outputs = model.run_model(tmp_path, IDEAL, inputs, rings)
    assert outputs["g"][6] == outputs["g"][5]
    assert outputs["h1"][6] == outputs["h1"][5]
    assert outputs["h1"][7] == outputs["h1"][5]


# cubic term through the model

def test_model_hd3_follows_k3(tmp_path):
    k3 = -0.28
    figures = model.tone_run(tmp_path, {**IDEAL, "K3": k3})
    gm_cell = 20 * math.log10(abs(k3) * model.TONE_AMPLITUDE ** 2 / 4)
    # the filter takes a little more off the third harmonic than off the tone
    third = abs(stages.cascade_response([ideal_filter.pole()] * 4, [1 - ideal_filter.pole()] * 4, [300e3])[0])
    first = abs(stages.cascade_response([ideal_filter.pole()] * 4, [1 - ideal_filter.pole()] * 4, [100e3])[0])
    assert figures["hd3_dbc"] == pytest.approx(gm_cell + 20 * math.log10(third / first), abs=0.05)


def test_model_without_k3_has_no_hd3(tmp_path):
    assert model.tone_run(tmp_path, IDEAL)["hd3_dbc"] < -200


def test_ring_and_input_counts_must_match(tmp_path):
    with pytest.raises(MeasurementError):
        model.run_model(tmp_path, IDEAL, np.zeros(10), model.ring(9))
