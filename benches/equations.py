#!/usr/bin/env python3
"""Equations bench figures"""

import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from frequency import MeasurementError, qualified_crossings, read_wrdata

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "sizing", "ring_frequency.tcl")

# Half the designed differential swing of 1 V
FLOOR = 0.5
SETTLE = 2
PERIODS = 5

# Rings of the deck, in the order of their wrdata columns
RINGS = (3, 4, 5, 6, 8)
EQUATIONS = ("eq2", "eq4", "eq5", "eq18", "eq26", "ext")
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class BenchError(ValueError):
    pass


# Sweep points written by the deck

def read_points(folder):
    """Return (index, iss, forced, vbias) for every point the deck lists."""
    path = os.path.join(folder, "equations_points.txt")
    try:
        with open(path) as stream:
            lines = [line.split() for line in stream.read().splitlines() if line.strip()]
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from error
    if not lines or len(lines[0]) != 2 or lines[0][0] != "points":
        raise BenchError(f"{path}: the first line does not give the count of points")
    count = parse_number(lines[0][1], path, 1)
    if count != int(count) or count < 1:
        raise BenchError(f"{path}: the point count {lines[0][1]} is not a whole number above 0")
    points = []
    for number, fields in enumerate(lines[1:], 2):
        names = fields[0::2]
        if len(fields) != 8 or names != ["point", "iss", "forced", "vbias"]:
            raise BenchError(f"{path}: line {number} does not parse: {' '.join(fields)!r}")
        index, iss, forced, vbias = (parse_number(value, path, number) for value in fields[1::2])
        if index != len(points):
            raise BenchError(f"{path}: line {number} is point {fields[1]} where point {len(points)} belongs")
        if iss <= 0 or forced not in (0, 1):
            raise BenchError(f"{path}: line {number} has ISS {fields[3]} and forced {fields[5]}")
        points.append((int(index), iss, int(forced), vbias))
    if len(points) != count:
        raise BenchError(f"{path}: {len(points)} points listed against a count of {int(count)}")
    return points


def parse_number(text, path, number):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{path}: line {number} has {text!r} where a number belongs") from None
    if not math.isfinite(value):
        raise BenchError(f"{path}: line {number} has {text!r} where a finite number belongs")
    return value


# Wiring capacitance of a ring node in the extracted stage

def wiring_ff(path):
    """Return the wiring capacitance of the P node, the N node and their mean, in fF.

    A ring node is one stage's OUTP and the next stage's INP, so its wiring is
    every capacitor on the OUTP pieces plus every capacitor on the INP pieces
    of the same cell (and likewise OUTN with INN).
    """
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from error
    inside = False
    found = False
    totals = {"OUTP": 0.0, "INP": 0.0, "OUTN": 0.0, "INN": 0.0}
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1] == "stage":
            inside = found = True
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or keyword[0] != "c":
            continue
        if len(fields) != 4:
            raise BenchError(f"{path}: line {number} is not a two-node capacitor: {line.strip()!r}")
        value = parse_number(fields[3], path, number)
        nets = [node.split("__")[0] for node in fields[1:3]]
        if nets[0] == nets[1]:
            continue
        for net in nets:
            if net in totals:
                totals[net] += value
    if not found:
        raise BenchError(f"{path}: no stage subcircuit")
    node_p = (totals["OUTP"] + totals["INP"]) * 1e15
    node_n = (totals["OUTN"] + totals["INN"]) * 1e15
    return node_p, node_n, (node_p + node_n) / 2


# Frequency and swing of one ring

def measure_ring(path, position):
    """Return the frequency, the mean single-ended swing and the mean top of one ring.

    The last value is the frequency over every qualified period after the
    settling count, which shows how far the fixed count is from the whole window.
    """
    try:
        times, vd = read_wrdata(path, 1 + 2 * position, 2 + 2 * position)
        _, vp = read_wrdata(path, 1 + 2 * position)
    except MeasurementError as error:
        raise BenchError(str(error)) from error
    needed = SETTLE + PERIODS + 1
    crossings, found = qualified_crossings(times, vd, FLOOR, needed)
    if len(crossings) < needed:
        raise BenchError(f"{path}: the ring of {RINGS[position]} does not oscillate "
                         f"(qualified crossings found {found} of {needed} needed)")
    window = crossings[SETTLE:needed]
    frequency = PERIODS / (window[-1][0] - window[0][0])
    swings = []
    tops = []
    for (_, first), (_, last) in zip(window, window[1:]):
        span = vp[first:last]
        swings.append(max(span) - min(span))
        tops.append(max(span))

    # Compare with every period of the window
    every, _ = qualified_crossings(times, vd, FLOOR)
    whole = (len(every) - 1 - SETTLE) / (every[-1][0] - every[SETTLE][0]) if len(every) >= needed else 0.0
    return frequency, sum(swings) / PERIODS, sum(tops) / PERIODS, whole


# Sizing script

def run_sizing(arguments):
    command = ["tclsh", SCRIPT, "--equations"] + arguments
    run = subprocess.run(command, capture_output=True, text=True)
    if run.returncode != 0:
        raise BenchError(f"{' '.join(command)} failed: {run.stderr.strip() or run.stdout[-400:]}")
    figures = {}
    for line in run.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            if match.group(1) in figures:
                raise BenchError(f"the sizing script prints {match.group(1)} twice")
            figures[match.group(1)] = match.group(2)
    return figures


def predicted(figures):
    values = {}
    for name in EQUATIONS:
        key = f"f_{name}_mhz"
        if key not in figures:
            raise BenchError(f"the sizing script prints no {key}")
        try:
            values[name] = float(figures[key]) * 1e6
        except ValueError:
            raise BenchError(f"the sizing script prints {key} = {figures[key]!r}") from None
    return values


def error_pct(f_eq, f_sim):
    if not f_sim > 0:
        raise BenchError(f"simulated frequency {f_sim} Hz, so no error can be formed")
    return 100.0 * abs(f_eq - f_sim) / f_sim


def worst(errors):
    """Return the largest of a list of errors; an empty list has none."""
    if not errors:
        raise BenchError("no errors to take the largest of")
    return max(errors)


# Whole bench

def evaluate(folder, corner, dump, wire):
    """Print one line for every ring at every point and return the largest errors."""
    errors = {name: [] for name in EQUATIONS}
    for index, iss, forced, vbias in read_points(folder):
        path = os.path.join(folder, f"equations_{index}.txt")
        for position, stages in enumerate(RINGS):
            f_sim, vsw, top, f_whole = measure_ring(path, position)
            figures = run_sizing(["--corner", corner, "--dump", dump, "--stages", str(stages),
                                  "--iss", repr(iss), "--vsw", f"{vsw:.6g}", "--wire-ff", f"{wire:.6g}"])
            values = predicted(figures)
            parts = [f"point {index}", f"N={stages}", f"iss_ua={iss * 1e6:.6g}", f"vbias_v={vbias:.6g}",
                     f"forced={forced}", f"vsw_v={vsw:.6g}", f"top_v={top:.6g}", f"f_sim_mhz={f_sim / 1e6:.9g}",
                     f"f_whole_mhz={f_whole / 1e6:.9g}"]
            for name in EQUATIONS:
                error = error_pct(values[name], f_sim)
                errors[name].append(error)
                parts.append(f"f_{name}_mhz={values[name] / 1e6:.9g} err_{name}={error:.6g}")
            print(" ".join(parts), flush=True)
    return {f"err_{name}_pct": worst(errors[name]) for name in EQUATIONS}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    corner = os.environ.get("SIGNOFF_CORNER")
    try:
        if not corner:
            raise BenchError("SIGNOFF_CORNER is not set")
        node_p, node_n, wire = wiring_ff(os.path.join(folder, "cells.spice"))
        print(f"wiring: P node {node_p:.6g} fF, N node {node_n:.6g} fF, mean {wire:.6g} fF", flush=True)

        # Read the models once, then reuse the saved dump at every point
        dump = os.path.join(folder, "equations_models.txt")
        run_sizing(["--corner", corner, "--save-dump", dump])
        figures = evaluate(folder, corner, dump, wire)
    except BenchError as error:
        print(f"equations.py: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
