#!/usr/bin/env python3
"""Tuning bench figures"""

import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from channel_post import FLOOR, default_path, find_plateau, on_plateau, print_figures
from frequency import MeasurementError, measure
from tuning_decks import FORMS, PERIODS, levels, needed, run_end, schedule

# Vectors of the tuning decks after the time
VECTORS = ("v(outa_p)", "v(outa_n)", "v(outb_p)", "v(outb_n)", "v(inp)", "v(inn)")
RINGS = (("A", "v(outa_p)", "v(outa_n)"), ("B", "v(outb_p)", "v(outb_n)"))

# Qualified periods skipped after each step of the short form, while VBIAS
# and the tail gates settle (each form's own count is in benches/tuning_decks.py)
SETTLE = FORMS["tuning"][2]

# A plateau's input must stay this close to its level, well under the long form's 1 mV step
PLATEAU_TOLERANCE = 0.2e-3

# Nonlinearity printed for a curve that cannot be measured, a hundred times the row
FAILED_NONLINEARITY = 100.0

# Curves in the order they are printed under nonlin_pct
CURVES = ("A", "B", "A-B")


# Straight-line fit

def check_curve(inputs, values, least):
    """Fail a curve of fewer than least points, or one that a line cannot be fitted to."""
    if len(inputs) != len(values):
        raise MeasurementError(f"{len(inputs)} inputs against {len(values)} values")
    if len(inputs) < least:
        raise MeasurementError(f"{len(inputs)} points, at least {least} are needed")
    for x, y in zip(inputs, values):
        for value in (x, y):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise MeasurementError(f"point ({x!r}, {y!r}) is not a pair of finite numbers")
    if len(set(inputs)) != len(inputs):
        raise MeasurementError("two points share one input")


def fit_line(inputs, values):
    """Return the intercept and slope of the least-squares line through two or more points."""
    check_curve(inputs, values, 2)
    count = len(inputs)
    mean_x = sum(inputs) / count
    mean_y = sum(values) / count
    sxx = sum((x - mean_x) ** 2 for x in inputs)
    sxy = sum((x - mean_x) * (y - mean_y) for x, y in zip(inputs, values))
    slope = sxy / sxx
    return mean_y - slope * mean_x, slope


def nonlinearity_pct(inputs, values):
    """Largest deviation from the least-squares line, in percent of the line's span over the inputs.

    A line through two points has no deviation to show, so three are needed.
    """
    check_curve(inputs, values, 3)
    intercept, slope = fit_line(inputs, values)
    span = abs(slope) * (max(inputs) - min(inputs))
    deviation = max(abs(y - (intercept + slope * x)) for x, y in zip(inputs, values))
    if span == 0 or not math.isfinite(deviation / span):
        raise MeasurementError("the least-squares line is flat, so a deviation cannot be a share of its span")
    return 100 * deviation / span


def worst(nonlinearities):
    """Return the (curve, value) pair with the largest nonlinearity, the first of equals."""
    if not nonlinearities:
        raise MeasurementError("no curve to pick the worst of")
    best = None
    for curve, value in nonlinearities:
        if best is None or value > best[1]:
            best = (curve, value)
    return best


# Plateaus

def windows(form):
    """Window of every measured plateau of a form, lowest input first."""
    return [on_plateau(start, stop, needed(form)) for _, start, stop in schedule(form)[1:]]


def plateau_frequency(times, vd, first, last, settle=SETTLE):
    """Measure vd on one plateau with the shared detector's fixed counts."""
    return measure(times[first:last + 1], vd[first:last + 1], FLOOR, settle, PERIODS)


def figures(times, columns, inputs, settle=SETTLE, form="tuning"):
    """Return the bench's figures as (name, value) pairs and its notes."""
    vin = [high - low for high, low in zip(columns["v(inp)"], columns["v(inn)"])]
    differences = {ring: [high - low for high, low in zip(columns[pname], columns[nname])]
                   for ring, pname, nname in RINGS}

    # Each ring's frequency on each plateau
    curves = {"A": [], "B": []}
    values = []
    shortest = min(windows(form), key=lambda window: window.end - window.begin)
    notes = [f"plateaus: the shortest {shortest.note()}"]
    for level in inputs:
        first, last = find_plateau(vin, level, PLATEAU_TOLERANCE)
        name = f"{'m' if level < 0 else 'p' if level > 0 else ''}{abs(level) * 1e3:g}"
        for ring in ("A", "B"):
            result = plateau_frequency(times, differences[ring], first, last, settle)
            curves[ring].append(result.frequency)
            values.append((f"f{ring.lower()}_{name}_mhz", result.frequency / 1e6))
            if result.frequency <= 0:
                notes.append(f"ring {ring} at {level * 1e3:+g} mV, {times[first] * 1e6:.4f} to "
                             f"{times[last] * 1e6:.4f} us: {result.note}")

    # Straightness of ring A, ring B and their difference
    curves["A-B"] = [fa - fb for fa, fb in zip(curves["A"], curves["B"])]
    nonlinearities = []
    for curve in CURVES:
        stopped = [ring for ring in ("A", "B") if ring in curve and min(curves[ring]) <= 0]
        if stopped:
            notes.append(f"nonlin {curve}: ring {' and '.join(stopped)} without qualified oscillation on a plateau, "
                         f"so the nonlinearity reads {FAILED_NONLINEARITY:g}")
            nonlinearities.append((curve, FAILED_NONLINEARITY))
            continue
        nonlinearities.append((curve, nonlinearity_pct(inputs, curves[curve])))
        _, slope = fit_line(inputs, curves[curve])
        name = curve.lower().replace("-", "_minus_")
        values.append((f"slope_{name}_hz_per_uv", slope * 1e-6))
    curve, value = worst(nonlinearities)
    notes.append(f"nonlin worst: {curve} at {value:.4g}%")
    for curve, value in nonlinearities:
        values.append((f"nonlin_{curve.lower().replace('-', '_minus_')}_pct", value))
    for curve, value in nonlinearities:
        values.append(("nonlin_pct", value))
    return values, notes


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the tuning bench from its wrdata file.")
    parser.add_argument("file", nargs="?", help="wrdata file of the deck (default: FORM.txt in $SIGNOFF_DIR)")
    parser.add_argument("--form", choices=sorted(FORMS), default="tuning",
                        help="tuning (9 plateaus, default), tuning_long (41 plateaus) or tuning_settled "
                             "(9 longer plateaus)")
    arguments = parser.parse_args(argv)
    path = arguments.file or default_path(f"{arguments.form}.txt")

    return print_figures("tuning.py", path, VECTORS, run_end(arguments.form),
                         lambda times, columns: figures(times, columns, levels(arguments.form),
                                                        FORMS[arguments.form][2], arguments.form))


if __name__ == "__main__":
    sys.exit(main())
