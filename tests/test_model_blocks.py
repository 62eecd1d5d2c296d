import math

import numpy as np
import pytest

from crlpf_measure import model
from crlpf_measure.stages import MeasurementError

GM = 0.97e-3
K3 = -0.3
CR = 1.8e-12
AMPLITUDE = 0.05
STEP = 0.25e-9


def gm_table(gm=GM, k3=K3, drift=2e-6, phases=model.TONE_PHASES + 1):
    """The gm deck's record for a known cell: each Cr integrates the cell's current for one phase."""
    time = np.arange(0, phases * model.PHASE + STEP / 2, STEP)
    vin = AMPLITUDE * np.sin(2 * math.pi * model.TONE_FREQUENCY * time)
    # the slow drift that the cell's ac coupling leaves after the tone starts
    current = gm * (vin + k3 * vin ** 3) + drift * np.exp(-time / 100e-6)
    charge = np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))
    phase = np.minimum((time / model.PHASE + 1e-9).astype(int), phases - 1)
    start = np.interp(phase * model.PHASE, time, charge)
    integrating = (charge - start) / CR
    first = np.where(phase % 2 == 0, integrating, 0.0)
    second = np.where(phase % 2 == 1, integrating, 0.0)
    return {
        "time": time,
        "v(inp)": 0.9 + vin / 2, "v(inn)": 0.9 - vin / 2,
        "v(crap)": 0.9 + first / 2, "v(cran)": 0.9 - first / 2,
        "v(crbp)": 0.9 + second / 2, "v(crbn)": 0.9 - second / 2,
        "i(vqp)": current / 2, "i(vqn)": -current / 2,
    }


@pytest.fixture(scope="module")
def figures():
    return model.gm_figures(gm_table())


def test_spectrum_reads_known_harmonics_past_offset_and_slope():
    count, periods = 2000, 3
    angle = 2 * math.pi * periods * np.arange(count) / count
    samples = 0.4 + 0.7 * np.arange(count) / count + 0.1 * np.cos(angle) - 2e-4 * np.sin(3 * angle)
    lines = model.spectrum(samples, periods)
    assert lines[0] == pytest.approx(0.1, abs=1e-12)
    assert lines[2] == pytest.approx(2e-4j, abs=1e-12)
    assert abs(lines[1]) < 1e-12


def test_cubic_term_keeps_its_sign_through_a_delay():
    count = 2000
    angle = 2 * math.pi * np.arange(count) / count + 0.3
    for k3 in (-0.3, 0.3):
        x = AMPLITUDE * np.sin(angle)
        lines = model.spectrum(2.5 * (x + k3 * x ** 3), 1)
        assert model.cubic_term(lines, AMPLITUDE) == pytest.approx(k3, rel=2e-3)


def test_gm_from_the_charge_of_each_phase(figures):
    # the cubic term adds 3/4 K3 A^2 to the fundamental
    assert figures["gm"] == pytest.approx(GM * (1 + 0.75 * K3 * AMPLITUDE ** 2), rel=1e-3)
    assert figures["tone_in_mv"] == pytest.approx(1e3 * AMPLITUDE, rel=1e-3)


def test_k3_and_hd3_from_the_cr_voltage(figures):
    assert figures["k3"] == pytest.approx(K3, rel=0.02)
    assert figures["hd3_dbc"] == pytest.approx(20 * math.log10(abs(K3) * AMPLITUDE ** 2 / 4), abs=0.1)


def test_inverted_cell_reads_negative_gm():
    assert model.gm_figures(gm_table(gm=-GM))["gm"] < 0


def test_swapped_capacitors_read_no_tone():
    table = gm_table()
    table["v(crap)"], table["v(crbp)"] = table["v(crbp)"], table["v(crap)"]
    table["v(cran)"], table["v(crbn)"] = table["v(crbn)"], table["v(cran)"]
    assert model.gm_figures(table)["tone_cr_mv"] < 1e-6


def test_short_record_fails():
    with pytest.raises(MeasurementError):
        model.gm_figures(gm_table(phases=model.TONE_PHASES - 10))


def test_missing_vector_fails():
    table = gm_table()
    del table["i(vqn)"]
    with pytest.raises(MeasurementError):
        model.gm_figures(table)


def test_missing_block_record_fails(tmp_path):
    with pytest.raises(MeasurementError):
        model.block_figures(tmp_path)


# sharing events

LEAVING = 1.72e-12
ARRIVING = 1.66e-12
HISTORY = [46.6e-12, 46.5e-12, 46.7e-12, 46.6e-12]


def share_table(leaving=LEAVING, arriving=ARRIVING, history=HISTORY):
    """The share deck's record at the gaps for a known charge balance of each event."""
    h = [0.02, -0.02, 0.02, -0.02]
    cr = [0.0] * 6
    instants, rows = [], []

    def keep(instant):
        instants.append(instant)
        row = {f"h{k + 1}": h[k] for k in range(4)}
        row.update({f"cr{j}": cr[j] for j in range(6)})
        rows.append(row)

    for slot in range(model.SHARE_SLOTS):
        keep(model.FIRST_SLOT + slot * model.PHASE)
        new = list(cr)
        for k in range(1, 5):
            j = (slot - k) % 6
            after = (history[k - 1] * h[k - 1] + arriving * cr[j]) / (history[k - 1] + leaving)
            h[k - 1] = after
            new[j] = after * leaving / arriving
        new[slot % 6] = 0.0
        new[(slot + 1) % 6] = 0.0
        cr = new
    keep(model.FIRST_SLOT + model.SHARE_SLOTS * model.PHASE)

    table = {"time": np.array(instants)}
    for name in rows[0]:
        values = np.array([row[name] for row in rows])
        if name.startswith("h"):
            table[f"v({name}p)"], table[f"v({name}n)"] = 0.9 + values / 2, 0.9 - values / 2
        else:
            table[f"v(xrotorp.{name})"], table[f"v(xrotorn.{name})"] = 0.9 + values / 2, 0.9 - values / 2
    return table


def test_sharing_capacitances_of_known_events():
    events = model.sharing_events(share_table())
    assert len(events) == 24
    leaving, arriving = model.sharing_capacitances(events, HISTORY)
    assert leaving == pytest.approx(LEAVING, rel=1e-6)
    assert arriving == pytest.approx(ARRIVING, rel=1e-6)


def test_history_read_on_the_wrong_side_fails():
    table = share_table()
    table["v(h2p)"], table["v(h2n)"] = table["v(h2n)"], table["v(h2p)"]
    with pytest.raises(MeasurementError):
        model.sharing_capacitances(model.sharing_events(table), HISTORY)


def test_doubled_history_doubles_both():
    leaving, arriving = model.sharing_capacitances(model.sharing_events(share_table()),
                                                   [2 * value for value in HISTORY])
    assert leaving == pytest.approx(2 * LEAVING, rel=1e-6)
    assert arriving == pytest.approx(2 * ARRIVING, rel=1e-6)


def test_missing_capacitor_vector_fails():
    table = share_table()
    del table["v(xrotorn.cr3)"]
    with pytest.raises(MeasurementError):
        model.sharing_events(table)
