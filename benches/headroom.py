#!/usr/bin/env python3
"""Transconductor headroom figures"""

import argparse
import os
import sys
from collections import namedtuple

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from channel_post import read_table, report
from frequency import MeasurementError

# Sweeps of benches/headroom.sp, one file for each differential input in mV
INPUTS = ((-20, "headroom_n20.txt"), (0, "headroom_0.txt"), (20, "headroom_p20.txt"))

# Output diode currents of ring A and ring B
CURRENTS = ("@m.xdut.xgm.xmda1.msky130_fd_pr__nfet_g5v0d10v5[id]",
            "@m.xdut.xgm.xmdb1.msky130_fd_pr__nfet_g5v0d10v5[id]")

# Devices whose vds and vdsat columns follow the currents
DEVICES = (("tail", "xmta2"), ("tail", "xmtb2"), ("pair", "xmina"), ("pair", "xminb"))

# Input common mode below half the supply
COMMON_MODE_OFFSET = -0.3

# Half width of the window judged around the common mode
WINDOW = 0.2

# Change of I0 that ends the window's edges, in percent
EDGE_LIMIT_PCT = 1.0

# Fewest sweep points inside the window
WINDOW_POINTS = 5

Sweep = namedtuple("Sweep", "common_mode i0 margins")


def common_mode(vdd):
    return vdd / 2 + COMMON_MODE_OFFSET


def column_name(device, parameter):
    return f"@m.xdut.xgm.{device}.msky130_fd_pr__pfet_g5v0d10v5[{parameter}]"


def header():
    return ["v-sweep"] + list(CURRENTS) + [column_name(device, parameter)
                                           for _, device in DEVICES for parameter in ("vds", "vdsat")]


# Reading the sweeps

def read_sweep(path):
    """Return one sweep's common mode, its I0 = (I_A + I_B)/2 and each device's margin |vds| - |vdsat|."""
    rows = read_table(path, header(), least=3)
    common = [row[0] for row in rows]
    for index in range(1, len(common)):
        if common[index] <= common[index - 1]:
            raise MeasurementError(f"{path}: the common mode does not rise at line {index + 2}")
    i0 = [(abs(row[1]) + abs(row[2])) / 2 for row in rows]
    margins = {device: [] for _, device in DEVICES}
    for row in rows:
        for index, (_, device) in enumerate(DEVICES):
            vds, vdsat = row[3 + 2 * index], row[4 + 2 * index]
            margins[device].append(abs(vds) - abs(vdsat))
    return Sweep(common, i0, margins)


def read_sweeps(folder):
    """Return the sweep of each differential input, all on one common-mode grid."""
    sweeps = {}
    for millivolts, name in INPUTS:
        sweeps[millivolts] = read_sweep(os.path.join(folder, name))
    grids = [sweep.common_mode for sweep in sweeps.values()]
    if any(len(grid) != len(grids[0]) or any(abs(a - b) > 1e-9 for a, b in zip(grid, grids[0]))
           for grid in grids):
        raise MeasurementError(f"{folder}: the sweeps of the three inputs do not share one common-mode grid")
    return sweeps


# Interpolation

def at(sweep, values, point):
    """Return values linearly interpolated at one point of the sweep."""
    if not sweep[0] - 1e-9 <= point <= sweep[-1] + 1e-9:
        raise MeasurementError(f"common mode {point:.6g} V lies outside the sweep {sweep[0]:.6g} to {sweep[-1]:.6g} V")
    for index in range(1, len(sweep)):
        if sweep[index] >= point:
            low, high = sweep[index - 1], sweep[index]
            share = (point - low) / (high - low)
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


# Change of I0 over the common mode

def changes(sweep, centre):
    """Return I0 / I0(centre) - 1 at every point of one sweep, in percent."""
    reference = at(sweep.common_mode, sweep.i0, centre)
    if reference <= 0:
        raise MeasurementError(f"I0 is zero at the common mode {centre:.6g} V")
    return [100 * (value / reference - 1) for value in sweep.i0]


def window_change(sweeps, centre, half=WINDOW):
    """Return the largest |I0 / I0(centre) - 1| in percent over centre +/- half and every input."""
    grid = next(iter(sweeps.values())).common_mode
    low, high = centre - half, centre + half
    if grid[0] > low + 1e-9 or grid[-1] < high - 1e-9:
        raise MeasurementError(f"the sweep from {grid[0]:.6g} to {grid[-1]:.6g} V does not cover "
                               f"{low:.6g} to {high:.6g} V")
    inside = [index for index, value in enumerate(grid) if low < value < high]
    if len(inside) < WINDOW_POINTS:
        raise MeasurementError(f"the sweep holds {len(inside)} points between {low:.6g} and {high:.6g} V, "
                               f"at least {WINDOW_POINTS} are needed")
    largest = 0.0
    for sweep in sweeps.values():
        change = changes(sweep, centre)
        values = [change[index] for index in inside] + [at(grid, change, low), at(grid, change, high)]
        largest = max(largest, max(abs(value) for value in values))
    return largest


def window_edges(sweeps, centre, limit=EDGE_LIMIT_PCT):
    """Return the common modes on each side of centre where I0 first moves by limit percent at any input.

    The edge is interpolated between the last point within the limit and the
    first point past it. A side that stays within the limit to the end of the
    sweep returns the sweep's end and a note.
    """
    grid = next(iter(sweeps.values())).common_mode
    if not grid[0] <= centre <= grid[-1]:
        raise MeasurementError(f"common mode {centre:.6g} V lies outside the sweep {grid[0]:.6g} to {grid[-1]:.6g} V")
    per_input = [changes(sweep, centre) for sweep in sweeps.values()]
    worst = [max(abs(change[index]) for change in per_input) for index in range(len(grid))]
    notes = []
    edges = []
    for side, indices in (("low", range(len(grid) - 1, -1, -1)), ("high", range(len(grid)))):
        previous_point, previous_value = centre, 0.0
        edge = None
        for index in indices:
            point = grid[index]
            if (side == "low" and point >= centre) or (side == "high" and point <= centre):
                continue
            if worst[index] > limit:
                share = (limit - previous_value) / (worst[index] - previous_value)
                edge = previous_point + share * (point - previous_point)
                break
            previous_point, previous_value = point, worst[index]
        if edge is None:
            edge = previous_point
            notes.append(f"note: I0 stays within {limit:g}% to the {side} end of the sweep at {edge:.6g} V")
        edges.append(edge)
    return edges[0], edges[1], notes


# Saturation margins

def saturated_range(sweeps, centre):
    """Return the common-mode range around centre over which every margin at every input is positive."""
    grid = next(iter(sweeps.values())).common_mode
    worst = [min(sweep.margins[device][index] for sweep in sweeps.values() for _, device in DEVICES)
             for index in range(len(grid))]
    if at(grid, worst, centre) <= 0:
        raise MeasurementError(f"a device is out of saturation at the common mode {centre:.6g} V")
    start = min(range(len(grid)), key=lambda index: abs(grid[index] - centre))
    low = high = start
    while low > 0 and worst[low - 1] > 0:
        low -= 1
    while high < len(grid) - 1 and worst[high + 1] > 0:
        high += 1
    return grid[low], grid[high]


def margin_figures(sweeps, centre):
    """Return the smallest margin of each kind at the centre over every input, and the saturated range."""
    values = []
    for kind in ("tail", "pair"):
        devices = [device for name, device in DEVICES if name == kind]
        values.append((f"{kind}_margin_v", min(at(sweep.common_mode, sweep.margins[device], centre)
                                               for sweep in sweeps.values() for device in devices)))
    low, high = saturated_range(sweeps, centre)
    values.append(("cm_low_v", low))
    values.append(("cm_high_v", high))
    return values


def figures(sweeps, centre):
    """Return the figures at the common mode centre and the notes."""
    values = [("vcm_v", centre), ("cm_window_di0_pct", window_change(sweeps, centre))]
    low, high, notes = window_edges(sweeps, centre)
    values.append(("cm_window_low_v", low))
    values.append(("cm_window_high_v", high))
    values.extend(margin_figures(sweeps, centre))
    return values, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description="Headroom figures from benches/headroom.sp.")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="folder of the three sweep files (default: $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, default=None, help="supply in volts (default: $SIGNOFF_VDD)")
    arguments = parser.parse_args(argv)
    try:
        vdd = arguments.vdd if arguments.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("headroom.py: error: no supply given (--vdd or SIGNOFF_VDD)", file=sys.stderr)
        return 1
    return report("headroom.py", lambda: figures(read_sweeps(arguments.folder), common_mode(vdd)))


if __name__ == "__main__":
    sys.exit(main())
