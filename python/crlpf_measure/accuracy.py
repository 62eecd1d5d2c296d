"""Tolerance variants of a deck and the moves of its judged figures."""

import re

from .stages import MeasurementError

TOLERANCES = ("reltol", "vntol", "abstol", "chgtol", "trtol", "bypass")

VARIANTS = {
    "default": {"bypass": "0"},
    "fine": {"bypass": "0", "reltol": "1e-4"},
}


def with_tolerances(deck_text, settings):
    """The deck with its tolerance options replaced by settings.

    Only the .options lines that set a tolerance are rewritten. Other options
    (klu, method) are kept. A deck without such a line cannot be varied.
    """
    lines = deck_text.splitlines()
    found = [k for k, line in enumerate(lines)
             if re.match(r"\s*\.options?\b", line, flags=re.I)
             and any(re.search(rf"\b{key}\s*=", line, flags=re.I) for key in TOLERANCES)]
    if not found:
        raise MeasurementError("the deck sets no tolerance in an .options line")
    for k in found:
        words = lines[k].split()[1:]
        kept = [word for word in words
                if not any(re.match(rf"{key}\s*=", word, flags=re.I) for key in TOLERANCES)]
        lines[k] = " ".join([".options"] + kept)
    first = found[0]
    lines[first] += "".join(f" {key}={value}" for key, value in settings.items())
    return "\n".join(lines) + "\n"


def printed_figures(text):
    """Every 'name = number' line of a log, the last value of each name."""
    figures = {}
    for name, value in re.findall(r"^(\w+) = ([-+0-9.eE]+|nan|inf)\s*$", text, flags=re.M):
        try:
            figures[name] = float(value)
        except ValueError:
            continue
    return figures


def rows_for(specs, bench, corner):
    """(name, figure, min, max) of the binding nominal rows that judge bench at corner."""
    rows = []
    for spec in specs:
        figure = spec.get("figure", "")
        if not figure.startswith(bench + "."):
            continue
        if spec.get("stretch") or spec.get("samples"):
            continue
        if "corners" in spec and corner not in spec["corners"]:
            continue
        rows.append((spec["name"], figure.split(".", 1)[1], spec.get("min"), spec.get("max")))
    return rows


def margin(value, low, high):
    """Distance of value from the nearer of its limits, negative when it misses."""
    distances = [value - low] if low is not None else []
    distances += [high - value] if high is not None else []
    if not distances:
        raise MeasurementError("a row with neither min nor max")
    return min(distances)


def compare(reference, variants, rows):
    """One line per judged figure: reference, each variant, largest move, margin, verdict.

    reference maps figure names to the deck-tolerance values, variants maps
    each variant name to its own such map. A figure that no run printed is
    listed as not printed, one that only some runs printed is an error.
    """
    lines = []
    for row, figure, low, high in rows:
        if figure not in reference and not any(figure in figures for figures in variants.values()):
            lines.append({"row": row, "figure": figure, "verdict": "not printed"})
            continue
        if figure not in reference:
            raise MeasurementError(f"row {row}: the deck-tolerance run printed no {figure}")
        value = reference[figure]
        moves = {}
        for name, figures in variants.items():
            if figure not in figures:
                raise MeasurementError(f"row {row}: the {name} run printed no {figure}")
            moves[name] = figures[figure] - value
        room = margin(value, low, high)
        largest = max(abs(move) for move in moves.values())
        lines.append({
            "row": row,
            "figure": figure,
            "deck": value,
            "moves": moves,
            "largest": largest,
            "margin": room,
            "verdict": "row missed" if room < 0 else ("holds" if largest <= room / 10 else "moves too far"),
        })
    return lines
