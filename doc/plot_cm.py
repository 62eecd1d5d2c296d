"""Output common mode against time from the start-up runs at tt and ff_hot.

Run from the project root after
signoff sim signoff/crlpf.toml startup --corner tt (and --corner ff_hot).
"""

import subprocess
import sys
import time as clock
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

root = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(root / "python"))
from crlpf_measure import stages  # noqa: E402
from crlpf_measure.bench import ENABLE  # noqa: E402
from crlpf_measure.rawfile import read_raw, vector  # noqa: E402

RUNS = root / "build/signoff/crlpf.sim.startup/spec/startup"
CORNERS = {"tt": 1.8, "ff_hot": 1.98}
ROTATION = 6 * stages.PHASE_SECONDS

commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root,
                        capture_output=True, text=True, check=True).stdout.strip()
stamps = []

figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
for corner, vdd in CORNERS.items():
    path = RUNS / corner / "startup.raw"
    stamps.append(clock.strftime("%Y-%m-%d %H:%M UTC", clock.gmtime(path.stat().st_mtime)))
    data = read_raw(path)
    time = vector(data, "time")
    output = 0.5 * (vector(data, "v(outp)") + vector(data, "v(outn)"))

    # one-rotation means, up to the first loop-gain tone
    starts = np.arange(ENABLE, 2.15e-6 - ROTATION, ROTATION)
    means = [stages.window_mean(time, output, start, start + ROTATION) for start in starts]
    axes.plot(1e6 * (starts + ROTATION / 2), 1e3 * (np.array(means) - vdd / 2), label=f"{corner}, vdd {vdd} V")

axes.axvline(1e6 * (ENABLE + 2e-6), color="grey", linestyle="--", linewidth=0.8)
axes.axhspan(-10, 10, color="green", alpha=0.08)
axes.set_ylim(-20, 20)
axes.set_xlabel("time (us), en rises at 0.1025 us")
axes.set_ylabel("output common mode - vdd/2 (mV)")
axes.set_title("signoff sim signoff/crlpf.toml startup --corner tt and ff_hot, no mismatch\n"
               f"runs of {max(stamps)}, plotted at commit {commit}", fontsize=8)
axes.legend(fontsize=8, loc="lower right")
axes.grid(alpha=0.3)
figure.tight_layout()
figure.savefig(Path(__file__).with_name("cm_startup.png"))
