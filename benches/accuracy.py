"""Reruns the step and startup benches at looser and tighter tolerances.

Each figure that a row judges is compared with its value at the deck's own
tolerances, and its move with a tenth of that row's margin. Every run lands
under build/. Not part of make test.
"""

import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
from crlpf_measure import accuracy  # noqa: E402
from crlpf_measure.stages import MeasurementError  # noqa: E402

CONFIG = ROOT / "signoff" / "crlpf.toml"
WORK = ROOT / "build" / "accuracy"
CORNERS = ("tt", "ff_hot")
PLAN = {"step": ("deck", "default"), "startup": ("deck", "default", "fine")}
JOBS = int(os.environ.get("ACCURACY_JOBS", "2"))


def load_config():
    config = tomllib.loads(CONFIG.read_text())
    limits = tomllib.loads((ROOT / config["include"]).read_text())
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    specs = limits.get("spec", []) + config.get("spec", [])
    return config, benches, specs


def quoted(values):
    return "[" + ", ".join(f'"{value}"' for value in values) + "]"


def prepare(config, bench, variant, corner):
    """Writes the bench's variant and a configuration of its own, returns its name.

    A deck bench gets a copy of its deck with the variant's tolerances, and a
    command bench is asked for them with --tolerances.
    """
    name = f"accuracy_{bench['name']}_{variant}_{corner}"
    library = config["library"]
    lines = [f'include = "{config["include"]}"', f'name = "{name}"', "", "[library]",
             f"cells = {quoted(library['cells'])}", f'schematic = "{library["schematic"]}"', "",
             "[[bench]]", f'name = "{bench["name"]}"']
    if "command" in bench:
        command = bench["command"] + ("" if variant == "deck" else f" --tolerances {variant}")
        lines += [f'command = "{command}"', f"cell = {quoted(bench['cell'])}"]
    else:
        deck_text = (ROOT / bench["deck"]).read_text()
        if variant != "deck":
            deck_text = accuracy.with_tolerances(deck_text, accuracy.VARIANTS[variant])
        deck = WORK / f"{bench['name']}_{variant}.sp"
        deck.write_text(deck_text)
        lines += [f'deck = "{deck.relative_to(ROOT)}"', f'post = "{bench["post"]}"']
    lines.append(f"minutes = {bench.get('minutes', 30) * 3}")
    for cell in config.get("cell", []):
        lines += ["", "[[cell]]"] + [f'{key} = "{value}"' for key, value in cell.items()]
    (WORK / f"{name}.toml").write_text("\n".join(lines) + "\n")
    return name


def run(job, simulate=True):
    name, bench, corner, command = job
    log = WORK / f"{name}.log"
    if simulate:
        # signoff sim exits non-zero for a missed or unmeasured row as well, so a
        # failed run shows as missing logs or figures below
        with open(log, "w") as handle:
            subprocess.run(["signoff", "sim", str((WORK / f"{name}.toml").relative_to(ROOT)), bench,
                            "--corner", corner, "--samples", "0"],
                           cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    folder = ROOT / "build" / "signoff" / f"{name}.sim.{bench}" / "spec" / bench / corner
    # a deck bench prints into run.log and its post into post.log, a command bench into command.log
    if command:
        parts = ["command.log"]
    else:
        parts = ["run.log", "post.log"]
    text = ""
    for part in parts:
        if not (folder / part).is_file():
            raise MeasurementError(f"{name}: {folder / part} is missing")
        text += (folder / part).read_text(errors="replace")
    figures = accuracy.printed_figures(text)
    if not figures:
        raise MeasurementError(f"{name}: no figure printed, see {folder}")
    return figures


def main(simulate=True):
    config, benches, specs = load_config()
    WORK.mkdir(parents=True, exist_ok=True)
    jobs = []
    for bench_name, variants in PLAN.items():
        if bench_name not in benches:
            raise MeasurementError(f"{CONFIG} has no bench {bench_name}")
        for corner in CORNERS:
            for variant in variants:
                name = prepare(config, benches[bench_name], variant, corner)
                jobs.append(((bench_name, corner, variant),
                             (name, bench_name, corner, "command" in benches[bench_name])))

    # longest runs first, the step at the deck's tolerances early as the speed reference
    order = [("startup", "tt", "fine"), ("step", "tt", "deck"), ("startup", "ff_hot", "fine"),
             ("step", "tt", "default"), ("step", "ff_hot", "deck"), ("step", "ff_hot", "default")]
    jobs.sort(key=lambda job: order.index(job[0]) if job[0] in order else len(order))
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {key: pool.submit(run, job, simulate) for key, job in jobs}
    failures = []
    results = {}
    for key, future in futures.items():
        try:
            results[key] = future.result()
        except MeasurementError as error:
            failures.append(str(error))
    if failures:
        raise SystemExit("accuracy: " + "\n accuracy: ".join(failures))

    table = ["| bench | corner | row | figure | deck | " + " | ".join(
        f"{variant} move" for variant in ("default", "fine")) + " | margin | tenth | verdict |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    misses = []
    unprinted = []
    for bench_name, variants in PLAN.items():
        for corner in CORNERS:
            reference = results[(bench_name, corner, "deck")]
            others = {variant: results[(bench_name, corner, variant)] for variant in variants
                      if variant != "deck"}
            rows = accuracy.rows_for(specs, bench_name, corner)
            for line in accuracy.compare(reference, others, rows):
                if line["verdict"] == "not printed":
                    unprinted.append(f"{bench_name} {corner} {line['figure']}")
                    table.append(f"| {bench_name} | {corner} | {line['row']} | {line['figure']} | "
                                 f"| | | | | not printed |")
                    continue
                moves = [f"{line['moves'][variant]:+.4g}" if variant in line["moves"] else ""
                         for variant in ("default", "fine")]
                verdict = line["verdict"]
                if verdict == "moves too far":
                    misses.append(f"{bench_name} {corner} {line['row']}")
                table.append(f"| {bench_name} | {corner} | {line['row']} | {line['figure']} | "
                             f"{line['deck']:.4g} | {' | '.join(moves)} | {line['margin']:.4g} | "
                             f"{line['margin'] / 10:.3g} | {verdict} |")
            if "cpu_s_per_us" in reference:
                speeds = ", ".join(f"{variant} {results[(bench_name, corner, variant)]['cpu_s_per_us']:.4g}"
                                   for variant in variants
                                   if "cpu_s_per_us" in results[(bench_name, corner, variant)])
                table.append(f"| {bench_name} | {corner} | | cpu_s_per_us | {speeds} | | | | | |")
    text = "\n".join(table) + "\n"
    (WORK / "table.md").write_text(text)
    print(text, end="")
    if unprinted:
        raise SystemExit("accuracy: no run printed " + ", ".join(unprinted))
    if misses:
        raise SystemExit("accuracy: a tolerance moves a figure past a tenth of its margin: "
                         + ", ".join(misses))


if __name__ == "__main__":
    try:
        # --table reads the runs already under build/ again
        main(simulate="--table" not in sys.argv[1:])
    except MeasurementError as error:
        raise SystemExit(f"accuracy: {error}")
