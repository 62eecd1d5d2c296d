"""Ideal charge-rotating filters with known poles, written as bench records.

Each phase lasts 5 ns. The clock rises at the end of every phase, and every
node is held piecewise constant within a phase, as a sampled record of the
transistor bench would look. Options plant the faults that the measurement
must see: a swapped phase order, a doubled Cr and a sign flip.
"""

import numpy as np

from crlpf_measure.rawfile import write_raw

PHASE = 5e-9
VDD = 1.8
ROTATING = 1.7e-12
HISTORY = 27.2 * ROTATING
FRONT_GAIN = 2.8


def pole(rotating=ROTATING, history=HISTORY):
    return history / (history + rotating)


def pipeline(inputs, stages_count, rotating=ROTATING, history=HISTORY,
             front_gain=FRONT_GAIN, swap=False):
    """Six rotating capacitors followed one by one, as the core does it."""
    a = pole(rotating, history)
    count = len(inputs)
    order = list(range(1, stages_count + 1))
    if swap and stages_count >= 2:
        order[0], order[1] = order[1], order[0]
    x = np.zeros((stages_count + 1, count))
    gain = front_gain * ROTATING / rotating
    capacitors = np.zeros(6)
    for n in range(count):
        for j in range(6):
            position = (n - j) % 6
            if position == 0:
                capacitors[j] = gain * inputs[n]
                x[0, n] = capacitors[j]
            elif position <= stages_count:
                stage = order[position - 1]
                shared = a * x[stage, n - 1 if n else 0] + (1 - a) * capacitors[j]
                x[stage, n] = shared
                capacitors[j] = shared
            else:
                capacitors[j] = 0.0
    return x


def step_and_tone(phases, step=0.0, step_time=0.0, tone=0.0, tone_time=0.0, frequency=6e6):
    """Per-phase input: a step and a sine that start at the given times."""
    instants = np.arange(phases) * PHASE
    inputs = np.where(instants >= step_time, step, 0.0)
    running = instants >= tone_time
    inputs = inputs + np.where(running, tone * np.sin(2 * np.pi * frequency * (instants - tone_time)), 0.0)
    return inputs


def write_record(path, inputs, stages_count=4, rotating=ROTATING, swap=False, flip=False,
                 power=1e-3):
    """Raw file of a bench record: clock, inputs, g and h1..h4 of both sides."""
    phases = len(inputs)
    x = pipeline(inputs, stages_count, rotating=rotating, swap=swap)
    if flip:
        x = -x

    # four points a phase: edge, flat, flat, edge
    offsets = np.array([1e-12, 0.2 * PHASE, 0.8 * PHASE, PHASE - 1e-12])
    time = (np.arange(phases)[:, None] * PHASE + offsets[None, :]).ravel()
    phase_of = np.repeat(np.arange(phases), len(offsets))
    clock = np.where((time % PHASE) < 0.5 * PHASE, 0.0, VDD)

    vectors = {"time": time, "v(clk)": clock}
    vectors["v(inp)"] = 0.9 + 0.5 * np.asarray(inputs)[phase_of]
    vectors["v(inn)"] = 0.9 - 0.5 * np.asarray(inputs)[phase_of]
    names = ["g", "h1", "h2", "h3", "out"][: stages_count + 1]
    for k, name in enumerate(names):
        vectors[f"v({name}p)"] = 0.9 + 0.5 * x[k][phase_of]
        vectors[f"v({name}n)"] = 0.9 - 0.5 * x[k][phase_of]
    vectors["i(vdd)"] = np.full_like(time, -power / VDD)
    write_raw(path, vectors)


def write_step_record(path, step=0.05, step_time=2e-6, stop=3.6e-6, **options):
    phases = int(round(stop / PHASE))
    write_record(path, step_and_tone(phases, step=step, step_time=step_time), **options)
