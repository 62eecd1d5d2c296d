"""Step bench: the step response after a standby exit, and after a cold start where asked.

The standby run (step.sp) starts from the settled standby state and runs at
every corner: stage fit, gain, bandwidth and supply power of the step, the
gate error when hold falls and the output common mode 2 us after the enable.
At the corners given by --cold-start-at, the cold-start run (step_cold.sp)
runs beside it from a supply ramp with every node at 0 V, and the bench
prints how far its gain lies from the gain after the standby exit. The model's
block runs go beside the standby run, and the bench prints the model's
bandwidth against the step's.

--tolerances VARIANT replaces the decks' tolerances with a variant of the
accuracy comparison (make accuracy).
"""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
from crlpf_measure import decks, model, posts  # noqa: E402
from crlpf_measure.accuracy import VARIANTS  # noqa: E402
from crlpf_measure.bench import GATE_BIAS, RECORD, STAGE_NODES  # noqa: E402
from crlpf_measure.rawfile import read_raw  # noqa: E402

STANDBY_DECK = ROOT / "benches" / "step.sp"
COLD_DECK = ROOT / "benches" / "step_cold.sp"
LOGIC_DECK = ROOT / "benches" / "step_logic.sp"
STANDBY_EXIT = 52.5e-9
STANDBY_STEP = 1.9525e-6
STANDBY_US = 3.46
COLD_STEP = 2.0025e-6
MINUTES = 85


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--cold-start-at", default="", help="corners, comma-separated")
    parser.add_argument("--logic-at", default="", help="corners, comma-separated")
    parser.add_argument("--tolerances", choices=sorted(VARIANTS))
    args = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    cold = os.environ["SIGNOFF_CORNER"] in [c for c in args.cold_start_at.split(",") if c]
    logic = os.environ["SIGNOFF_CORNER"] in [c for c in args.logic_at.split(",") if c]

    runs = [decks.write(STANDBY_DECK, folder / "standby", tolerances=args.tolerances)]
    if cold:
        runs.append(decks.write(COLD_DECK, folder / "cold", tolerances=args.tolerances))
    if logic:
        runs.append(decks.write(LOGIC_DECK, folder / "logic"))
    decks.run(runs + model.write_decks(folder / "model"), MINUTES)

    data = read_raw(folder / "standby" / "step.raw")
    figures = posts.step_from_data(data, vdd, STANDBY_STEP, RECORD, STAGE_NODES)
    gate_error, _ = posts.bias_error_at_hold_fall(data, vdd, GATE_BIAS, after=STANDBY_EXIT)
    offset = posts.common_mode_error(data, vdd, STANDBY_EXIT + 2e-6)

    print("note: figures from transients of the whole filter, every analog block as transistors")
    for k, (a, b) in enumerate(zip(figures["poles"], figures["weights"]), 1):
        print(f"stage{k}_a = {a:.6f}")
        print(f"stage{k}_b = {b:.6f}")
    for name in ("front_gain", "input_step_mv", "fit_residual_pct", "gain_db", "bw_khz"):
        print(f"{name} = {figures[name]:.6g}")
    print(f"filter_power_mw = {figures['power_mw']:.6g}")
    if logic:
        sequencer = read_raw(folder / "logic" / "step_logic.raw")
        posts.check_ring(sequencer, vdd, STANDBY_STEP)
        logic_power = posts.supply_power(sequencer, vdd, STANDBY_STEP)
        print(f"logic_power_mw = {logic_power:.6g}")
        print(f"power_mw = {figures['power_mw'] + logic_power:.6g}")
        print(f"logic_cpu_s = {posts.printed(folder / 'logic' / 'run.log', 'cpu_s'):.4g}")
    print(f"standby_gate_error_mv = {1e3 * gate_error:.4g}")
    print(f"standby_cm_error_mv = {1e3 * abs(offset):.4g}")
    print(f"cpu_s_per_us = {posts.printed(folder / 'standby' / 'run.log', 'cpu_s') / STANDBY_US:.4g}")
    for line in model.agreement(folder / "model", figures["bw_khz"]):
        print(line)
    if cold:
        after_ramp = posts.step(folder / "cold" / "step.raw", vdd, COLD_STEP, RECORD, STAGE_NODES)
        print(f"gain_cold_db = {after_ramp['gain_db']:.6g}")
        print(f"bw_cold_khz = {after_ramp['bw_khz']:.6g}")
        print(f"gain_match_db = {abs(after_ramp['gain_db'] - figures['gain_db']):.4g}")


if __name__ == "__main__":
    main()
