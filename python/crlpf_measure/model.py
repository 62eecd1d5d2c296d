"""Block runs of the real-number model, and the model itself run in Icarus.

The gm-cell deck gives the transconductance and the cubic term, the rotor_cr
deck the effective Cr and CH1 to CH4, and the share deck the Cr as it leaves a
history capacitor. The model then runs the HD3 tone, and a step through the
stage fit of the transistor step.
"""

import math
import subprocess
from pathlib import Path

import numpy as np

from . import blocks, charge, decks, stages
from .posts import printed
from .bench import RECORD
from .stages import MeasurementError

ROOT = Path(__file__).resolve().parents[2]
GM_DECK = ROOT / "benches" / "model_gm.sp"
ROTOR_DECK = ROOT / "benches" / "rotor_cr.sp"
SHARE_DECK = ROOT / "benches" / "model_share.sp"
MODEL = ROOT / "rtl" / "crlpf_model.sv"
TESTBENCH = ROOT / "benches" / "crlpf_model_tb.sv"

PHASE = stages.PHASE_SECONDS
TONE_FREQUENCY = 100e3
TONE_AMPLITUDE = 0.05
HARMONICS = 5
STEP = 0.05
MINUTES = 10

# instants of the gm deck: phase k integrates on one Cr from k PHASE, and
# each Cr is read SAMPLE_LEAD before its g gate starts to open
TONE_PHASES = 2000
SAMPLE_LEAD = 0.2e-9

# instants of the share deck: slot s runs phase s from FIRST_SLOT + s PHASE
FIRST_SLOT = 20e-9
SHARE_SLOTS = 6
SMALLEST_DIFFERENCE = 2e-3

# the rotor_cr deck at the model's accuracy, for less than half its own cost
ROTOR_ACCURACY = [
    (r"reltol=1e-5 abstol=1e-14 vntol=1e-8", "reltol=1e-4 abstol=1e-13 vntol=1e-7"),
    (r"^tran 10p 146n 0 20p", "tran 10p 146n 0 100p"),
]


def write_decks(folder):
    """The block decks of the model, each in its own folder under folder."""
    return [decks.write(GM_DECK, Path(folder) / "gm"),
            decks.write(ROTOR_DECK, Path(folder) / "rotor", ROTOR_ACCURACY),
            decks.write(SHARE_DECK, Path(folder) / "share")]


# harmonics

def spectrum(samples, periods, harmonics=HARMONICS):
    """Complex amplitudes of the first harmonics of a record of whole periods.

    Offset and slope are fitted together with the harmonics and removed, and
    the FFT of what is left then reads each harmonic in its own bin.
    """
    samples = np.asarray(samples, dtype=float)
    count = samples.size
    if periods < 1 or count < 4 * harmonics * periods + 4:
        raise MeasurementError(f"{count} samples are too few for {harmonics} harmonics")
    if not np.all(np.isfinite(samples)):
        raise MeasurementError("the record holds a non-finite sample")
    index = np.arange(count)
    angle = 2 * math.pi * periods * index / count
    columns = [np.ones(count), index / count - 0.5]
    for k in range(1, harmonics + 1):
        columns += [np.cos(k * angle), np.sin(k * angle)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), samples, rcond=None)
    level = coefficients[0] + coefficients[1] * (index / count - 0.5)
    bins = np.fft.rfft(samples - level) * 2 / count
    return np.array([bins[k * periods] for k in range(1, harmonics + 1)])


def cubic_term(output, amplitude):
    """K3 of y = x + K3 x^3 from the output's harmonics for an input of that amplitude.

    The third harmonic is referred to the fundamental cubed, so a delay
    between input and output drops out and K3 keeps its sign.
    """
    first, third = output[0], output[2]
    if abs(first) == 0 or amplitude <= 0:
        raise MeasurementError("the tone is missing")
    return float(4 / amplitude ** 2 * (third * np.conj(first) ** 3).real / abs(first) ** 4)


def hd3_dbc(output):
    if abs(output[0]) == 0:
        raise MeasurementError("the tone is missing")
    return float(20 * np.log10(max(abs(output[2]), 1e-30) / abs(output[0])))


# gm-cell block

def phase_charges(time, current, count, phase=PHASE):
    """Charge of each phase from the start of the record, trapezoidal."""
    boundaries = np.arange(count + 1) * phase
    if time[0] > boundaries[0] + 1e-12 or time[-1] < boundaries[-1] - 1e-12:
        raise MeasurementError(f"the record does not cover {count} phases")
    running = np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))
    return np.diff(np.interp(boundaries, time, running))


def gm_figures(table, count=TONE_PHASES, phase=PHASE, lead=SAMPLE_LEAD, frequency=TONE_FREQUENCY):
    """Transconductance per side, HD3 and K3 of the gm-cell block run.

    The record must hold whole periods of the tone over count phases. The Cr
    of even phases is (crap, cran), of odd phases (crbp, crbn).
    """
    time = blocks.column(table, "time")
    periods = count * phase * frequency
    if abs(periods - round(periods)) > 1e-6:
        raise MeasurementError(f"{count} phases do not hold whole periods of {frequency:.4g} Hz")
    periods = int(round(periods))

    # cr voltage at the end of each integration
    ends = np.arange(count) * phase + phase - lead
    if time[-1] < ends[-1]:
        raise MeasurementError(f"the record ends at {time[-1] * 1e6:.4g} us, before its last phase")
    first = stages.sample(time, blocks.column(table, "v(crap)") - blocks.column(table, "v(cran)"), ends)
    second = stages.sample(time, blocks.column(table, "v(crbp)") - blocks.column(table, "v(crbn)"), ends)
    cr_voltage = np.where(np.arange(count) % 2 == 0, first, second)

    # gm-cell charge and input of each phase
    current = blocks.column(table, "i(vqp)") - blocks.column(table, "i(vqn)")
    delivered = phase_charges(time, current, count, phase)
    pins = blocks.column(table, "v(inp)") - blocks.column(table, "v(inn)")
    applied = phase_charges(time, pins, count, phase) / phase

    output = spectrum(cr_voltage, periods)
    charge_tone = spectrum(delivered, periods)[0]
    input_tone = spectrum(applied, periods)[0]
    if abs(input_tone) == 0:
        raise MeasurementError("no tone at the input pins")
    gm = (charge_tone / input_tone).real / phase
    return {
        "gm": float(gm),
        "hd3_dbc": hd3_dbc(output),
        "k3": cubic_term(output, abs(input_tone)),
        "tone_in_mv": float(abs(input_tone) * 1e3),
        "tone_cr_mv": float(abs(output[0]) * 1e3),
    }


# rotor block

def rotor_figures(table):
    figures = charge.rotor_capacitances(table)
    return {
        "cr": float(np.mean(figures["rotating"])),
        "ch": [float(value) for value in figures["history"]],
        "g_alone": figures["g_alone"],
    }


def sharing_events(table, first=FIRST_SLOT, slots=SHARE_SLOTS, phase=PHASE):
    """(history, arriving Cr, history before, history after) of every sharing event.

    Voltages are differential and read in the gaps between phases: the Cr
    before it arrives, the history before and after the phase.
    """
    time = blocks.column(table, "time")

    def differential(name, instant):
        plus = blocks.column(table, f"v({name.format(side='p')})")
        minus = blocks.column(table, f"v({name.format(side='n')})")
        return float(stages.sample(time, plus - minus, np.array([instant]))[0])

    events = []
    for slot in range(slots):
        before, after = first + slot * phase, first + (slot + 1) * phase
        for k in range(1, 5):
            cr = (slot - k) % 6
            events.append((k, differential(f"xrotor{{side}}.cr{cr}", before),
                           differential(f"h{k}{{side}}", before), differential(f"h{k}{{side}}", after)))
    return events


def sharing_capacitances(events, history):
    """Cr as it leaves a history (crs) and as it arrives (cr_node), from the charge of each event.

    Each event moves CH (h before - h after) = crs h after - cr_node c, where
    c is the Cr's own voltage as it arrives. The two differ by the channel
    charge that the switch leaves on the Cr as it opens.
    """
    if len(events) < 4:
        raise MeasurementError(f"{len(events)} sharing events are too few")
    moved = np.array([history[k - 1] * (before - after) for k, _, before, after in events])
    design = np.array([[after, -arriving] for _, arriving, _, after in events])
    if np.min(np.abs(design[:, 0])) < SMALLEST_DIFFERENCE:
        raise MeasurementError("a history is left too close to the common mode to read its event")
    if np.linalg.matrix_rank(design, tol=SMALLEST_DIFFERENCE) < 2:
        raise MeasurementError("the events do not tell the two capacitances apart")
    (leaving, arriving), *_ = np.linalg.lstsq(design, moved, rcond=None)
    residual = float(np.sqrt(np.mean((moved - design @ np.array([leaving, arriving])) ** 2)))
    if leaving <= 0 or arriving <= 0 or residual > 0.01 * np.sqrt(np.mean(moved ** 2)):
        raise MeasurementError(f"the events do not follow one Cr: {leaving * 1e12:.4g} and "
                               f"{arriving * 1e12:.4g} pF, {residual:.3g} C rms off")
    return float(leaving), float(arriving)


def block_figures(folder):
    folder = Path(folder)
    gm = gm_figures(blocks.read_table(folder / "gm" / "model_gm.txt", min_rows=TONE_PHASES))
    rotor = rotor_figures(blocks.read_table(folder / "rotor" / "rotor_cr.txt", min_rows=1000))
    events = sharing_events(blocks.read_table(folder / "share" / "model_share.txt", min_rows=500))
    leaving, arriving = sharing_capacitances(events, rotor["ch"])
    return {**gm, **rotor, "crs": leaving, "cr_node": arriving}


def parameters(figures):
    """Model parameters from the block figures, in SI units."""
    return {
        "GM": figures["gm"],
        "CR": figures["cr"],
        "CH1": figures["ch"][0],
        "CH2": figures["ch"][1],
        "CH3": figures["ch"][2],
        "CH4": figures["ch"][3],
        "K3": figures["k3"],
        "CRS": figures["crs"],
    }


# the model in icarus

def ring(count, order=range(6), start=0):
    """One-hot ring values for count phases, in the given phase order."""
    order = list(order)
    return [1 << order[(start + n) % len(order)] for n in range(count)]


def run_model(folder, values, inputs, rings=None):
    """g, h1..h4 after each phase of the model, for one input value a phase.

    values are the model's parameters, inputs the differential input of each
    phase, and rings the ring value of each phase (the sequencer's by default).
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    inputs = np.asarray(inputs, dtype=float)
    if rings is None:
        rings = ring(len(inputs))
    if len(rings) != len(inputs):
        raise MeasurementError("one ring value is needed for every input")

    stimulus = folder / "stimulus.txt"
    record = folder / "record.txt"
    lines = [f"{value:06b} {vin:.15e}" for value, vin in zip(rings, inputs)]
    # a last line with the ring off completes the last phase
    stimulus.write_text("\n".join(lines + [f"{0:06b} {0.0:.15e}"]) + "\n")
    if record.exists():
        record.unlink()

    design = folder / "model.vvp"
    overrides = [f"-Pcrlpf_model_tb.{name}={value:.12e}" for name, value in values.items()]
    compile_log = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(design), *overrides,
                                  str(MODEL), str(TESTBENCH)], capture_output=True, text=True)
    if compile_log.returncode != 0 or compile_log.stderr.strip():
        raise MeasurementError(f"iverilog: {compile_log.stderr.strip()[:400]}")
    run = subprocess.run(["vvp", "-n", str(design), f"+stimulus={stimulus}", f"+record={record}"],
                         capture_output=True, text=True, timeout=MINUTES * 60)
    if run.returncode != 0 or "FATAL" in run.stdout or "ERROR" in run.stdout:
        raise MeasurementError(f"vvp: {(run.stdout + run.stderr).strip()[-400:]}")

    rows = [line.split() for line in record.read_text().splitlines() if line.strip()]
    if len(rows) != len(inputs) + 1 or any(len(row) != 5 for row in rows):
        raise MeasurementError(f"{record}: {len(rows)} rows for {len(inputs) + 1} phases")
    try:
        data = np.array([[float(field) for field in row] for row in rows])
    except ValueError:
        raise MeasurementError(f"{record}: not a number") from None
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{record}: holds a non-finite value")
    # row n + 1 is read after phase n has completed
    return {name: data[1:, k] for k, name in enumerate(blocks.STAGE_NAMES)}


def step_run(folder, values, settle=60, record=RECORD, step=STEP):
    """Stage fit, gain and bandwidth of the model's step, as of the transistor step."""
    after = int(round(record / PHASE))
    inputs = np.concatenate((np.zeros(settle), np.full(after, step)))
    outputs = run_model(Path(folder) / "step", values, inputs)
    records = [outputs[name][settle:] - np.mean(outputs[name][settle - 6:settle])
               for name in blocks.STAGE_NAMES]
    return stages.step_figures(records, step)


def tone_run(folder, values, amplitude=TONE_AMPLITUDE, frequency=TONE_FREQUENCY, count=TONE_PHASES):
    """HD3 at the model's output for the tone, read over the second of two periods."""
    instants = (np.arange(2 * count) + 0.5) * PHASE
    outputs = run_model(Path(folder) / "tone", values, amplitude * np.sin(2 * math.pi * frequency * instants))
    periods = int(round(count * PHASE * frequency))
    output = spectrum(outputs["h4"][count:], periods)
    return {"hd3_dbc": hd3_dbc(output), "tone_out_mv": float(abs(output[0]) * 1e3)}


def model_figures(folder, figures):
    """The model run on the block figures: its step and its tone."""
    values = parameters(figures)
    tone = tone_run(folder, values)
    step = step_run(folder, values)
    return {
        "model_gain_db": step["gain_db"],
        "model_bw_khz": step["bw_khz"],
        "model_poles": step["poles"],
        "model_fit_residual_pct": step["fit_residual_pct"],
        **tone,
    }


def cpu_seconds(folder):
    """Processor seconds that each block deck printed, by deck."""
    return {name: printed(Path(folder) / name / "run.log", "cpu_s") for name in ("gm", "rotor", "share")}


def report(folder, figures, results):
    """Lines of the block figures and the model's figures, as the benches print them."""
    lines = [
        f"gm_ms = {figures['gm'] * 1e3:.5g}",
        f"gm_hd3_dbc = {figures['hd3_dbc']:.4g}",
        f"k3 = {figures['k3']:.5g}",
        f"gm_tone_in_mv = {figures['tone_in_mv']:.5g}",
        f"cr_pf = {figures['cr'] * 1e12:.5g}",
        f"crs_pf = {figures['crs'] * 1e12:.5g}",
        f"cr_node_pf = {figures['cr_node'] * 1e12:.5g}",
    ]
    lines += [f"ch{k}_pf = {value * 1e12:.5g}" for k, value in enumerate(figures["ch"], 1)]
    for k, pole in enumerate(results["model_poles"], 1):
        lines.append(f"model_stage{k}_a = {pole:.6f}")
    lines += [
        f"model_gain_db = {results['model_gain_db']:.5g}",
        f"model_bw_khz = {results['model_bw_khz']:.6g}",
        f"hd3_dbc = {results['hd3_dbc']:.4g}",
    ]
    lines += [f"{name}_cpu_s = {value:.4g}" for name, value in cpu_seconds(folder).items()]
    return lines


def agreement(folder, bw_khz):
    """Report lines of the model run beside a transistor step, and its bandwidth error."""
    figures = block_figures(folder)
    results = model_figures(Path(folder) / "icarus", figures)
    error = 100 * abs(results["model_bw_khz"] - bw_khz) / bw_khz
    return report(folder, figures, results) + [f"model_bw_error_pct = {error:.4g}"]
