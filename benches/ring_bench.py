#!/usr/bin/env python3
"""Ring cell bench figures"""

import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from channel_post import figure_text
from frequency import MeasurementError, check_samples, measure, qualified_crossings, read_wrdata

# Half the designed differential swing of 1 V
FLOOR = 0.5
SETTLE = 3
PERIODS = 7

# A ring that never starts reads at least this long
NEVER_US = 4.0

# Columns of ring.txt after the time
STAGES = ((1, 2), (3, 4), (5, 6), (7, 8))
EN = 9
VBIAS = 10
TAIL_SOURCE = 11
COMMON_SOURCE = 12
SUPPLY_CURRENT = 13
TAIL_VDSAT = 14
RING_SUPPLY = 15
LOAD_SOURCE = 16
COLUMNS = 16

# Each stage's tail carries ISS and the replica ISS/2
SUPPLY_SHARES = 4.5

# Window used when the ring has no measured periods
FALLBACK_WINDOW = 1e-6


# Reading the run

def read_run(path):
    """Return the time and every column of a ring bench wrdata file."""
    times = None
    columns = {}
    for column in range(1, COLUMNS + 1):
        column_times, values = read_wrdata(path, column)
        if times is None:
            times = column_times
        for index, value in enumerate(values):
            if not math.isfinite(value):
                raise MeasurementError(f"{path}: column {column} is not a finite number at sample {index}")
        columns[column] = values
    return times, columns


def difference(columns, stage):
    pcol, ncol = STAGES[stage]
    return [high - low for high, low in zip(columns[pcol], columns[ncol])]


# Enable edge

def enable_edge(times, en):
    """Return the time EN rises through half its step and the last sample before it starts."""
    low = en[0]
    high = max(en)
    if high - low < 1.0:
        raise MeasurementError(f"EN does not rise (from {low:.3g} V to at most {high:.3g} V)")
    half = low + (high - low) / 2
    start = low + (high - low) / 100

    for index in range(1, len(en)):
        if en[index - 1] < half <= en[index]:
            fraction = (half - en[index - 1]) / (en[index] - en[index - 1])
            rise = times[index - 1] + fraction * (times[index] - times[index - 1])
            before = max(sample for sample in range(index) if en[sample] <= start)
            return rise, index, before
    raise MeasurementError("EN does not cross half its step")


# Time averages

def window_mean(times, values, first, last):
    """Trapezoidal mean of values from sample first to sample last."""
    if last <= first:
        return values[first]
    area = 0.0
    for index in range(first, last):
        area += (values[index] + values[index + 1]) / 2 * (times[index + 1] - times[index])
    return area / (times[last] - times[first])


def measured_window(times, vd):
    """Return the sample range of the measured periods, or None when there are too few."""
    needed = SETTLE + PERIODS + 1
    crossings, _ = qualified_crossings(times, vd, FLOOR, needed)
    if len(crossings) < needed:
        return None
    return crossings[SETTLE][1], crossings[needed - 1][1]


# Start-up

def held_low(pre):
    """True when a stage's differential voltage before EN shows its N output held low."""
    return pre >= FLOOR


def start_time(times, vd, rise, rise_index):
    """Return the time from EN rising to vd's first qualified crossing, or None without one."""
    crossings, _ = qualified_crossings(times[rise_index:], vd[rise_index:], FLOOR, 1)
    return crossings[0][0] - rise if crossings else None


# Figures

def figures(times, columns):
    """Return the bench's figures as (name, value) pairs and its notes."""
    check_samples(times, columns[1])
    values = []
    notes = []
    rise, rise_index, before = enable_edge(times, columns[EN])
    after_en_us = (times[-1] - rise) * 1e6
    values.append(("after_en_us", after_en_us))

    # Frequency and swing of stage 4
    output = difference(columns, 3)
    result = measure(times, output, FLOOR, SETTLE, PERIODS)
    notes.append(f"f: {result.note}")
    values.append(("f_mhz", result.frequency / 1e6))
    values.append(("swing_v", result.swing))

    # Pick the averaging window
    window = measured_window(times, output) if result.frequency > 0 else None
    if window is None:
        first = next(index for index, t in enumerate(times) if t >= times[-1] - FALLBACK_WINDOW)
        last = len(times) - 1
        notes.append(f"window: last {FALLBACK_WINDOW * 1e6:g} us, because the ring has no measured periods")
    else:
        first, last = window
        notes.append(f"window: the {PERIODS} measured periods, {times[first] * 1e6:.4f} to {times[last] * 1e6:.4f} us")

    # Bias, supply current and tail headroom
    values.append(("vbias_v", window_mean(times, columns[VBIAS], first, last)))
    idd = -window_mean(times, columns[SUPPLY_CURRENT], first, last)
    values.append(("idd_ua", idd * 1e6))
    values.append(("iss_ua", idd / SUPPLY_SHARES * 1e6))

    # Single-ended swing of stages 1 to 3, whose outputs carry no counter load
    span = slice(first, last + 1)
    swings = [max(columns[column][span]) - min(columns[column][span]) for column in range(1, 7)]
    values.append(("vsw_v", sum(swings) / len(swings)))

    drop = window_mean(times, columns[TAIL_SOURCE], first, last)
    vds_min = min(cs - tail for cs, tail in zip(columns[COMMON_SOURCE][span], columns[TAIL_SOURCE][span]))
    vdsat = window_mean(times, columns[TAIL_VDSAT], first, last)
    headroom = vds_min - vdsat
    values.append(("switch_drop_v", drop))
    values.append(("tail_vds_min_v", vds_min))
    values.append(("tail_vdsat_v", vdsat))
    values.append(("tail_headroom_v", headroom))
    # Cap the share at 100%, which a tail without headroom also reads
    if headroom > drop:
        values.append(("switch_share_pct", 100 * drop / headroom))
    else:
        notes.append(f"switch_share: the switch drop of {drop:.4g} V is not below the tail headroom of {headroom:.4g} V")
        values.append(("switch_share_pct", 100.0))

    # Drop across the load switches
    load_drop = [supply - load for supply, load in zip(columns[RING_SUPPLY], columns[LOAD_SOURCE])]
    values.append(("load_source_drop_v", window_mean(times, load_drop, first, last)))

    # Disabled state just before EN rises
    values.append(("vbias_pre_v", columns[VBIAS][before]))
    values.append(("idd_pre_ua", -columns[SUPPLY_CURRENT][before] * 1e6))
    values.append(("load_source_pre_v", columns[LOAD_SOURCE][before]))
    disabled_ok = 1
    for stage in range(4):
        pre = difference(columns, stage)[before]
        values.append((f"d{stage + 1}_pre_v", pre))
        if not held_low(pre):
            disabled_ok = 0
            notes.append(f"disabled: stage {stage + 1} holds {pre:.6g} V, below the {FLOOR} V floor")
    values.append(("disabled_ok", disabled_ok))

    # First qualified crossing of each stage after EN
    never = max(after_en_us, NEVER_US)
    starts = []
    for stage in range(4):
        start = start_time(times, difference(columns, stage), rise, rise_index)
        if start is not None:
            start *= 1e6
        else:
            start = never
            notes.append(f"start: stage {stage + 1} has no qualified crossing after EN")
        starts.append(start)
        values.append((f"t_start_s{stage + 1}_us", start))
    values.append(("t_start_us", max(starts)))
    return values, notes


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the ring cell bench from its wrdata file.")
    parser.add_argument("file", nargs="?",
                        default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "ring.txt"),
                        help="wrdata file of benches/ring.sp (default: ring.txt in $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    try:
        times, columns = read_run(arguments.file)
        values, notes = figures(times, columns)
    except MeasurementError as error:
        print(f"ring_bench.py: error: {error}", file=sys.stderr)
        return 1

    for note in notes:
        print(note)
    for name, value in values:
        print(figure_text(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
