#!/usr/bin/env python3
"""Near-balance figures of the two rings"""

import argparse
import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from channel_post import FLOOR, default_path, print_figures
from frequency import MeasurementError, qualified_crossings
from tuning import fit_line

# Vectors of balance.sp after the time
VECTORS = ("v(outa_p)", "v(outa_n)", "v(outb_p)", "v(outb_n)")

# End of the deck's transient, and the earliest time of its kick
RUN_END = 80e-6
PULSE = 2e-6

# Analysis window from this time to the end of the run
START = 10e-6

# Least qualified periods of each ring in a window
LEAST = 10

# Phase windows before and after the kick
SHIFT_SETTLE = 0.5e-6
SHIFT_SPAN = 1e-6


# Reading a run

def rings(columns):
    """Return the differential outputs of ring A and ring B from a run's columns."""
    ring_a = [high - low for high, low in zip(columns["v(outa_p)"], columns["v(outa_n)"])]
    ring_b = [high - low for high, low in zip(columns["v(outb_p)"], columns["v(outb_n)"])]
    return ring_a, ring_b


# Crossings in a window

def window_crossings(times, vd, start, stop, least, name):
    """Qualified rising crossing times of vd between start and stop.

    The detector runs on the samples of the window alone. A weak cycle inside
    the window restarts its run of crossings, so the run must begin within two
    periods of the window's start, or the window is refused.
    """
    first = next((index for index, time in enumerate(times) if time >= start), None)
    if first is None:
        raise MeasurementError(f"ring {name}: no samples after {start * 1e6:.4g} us")
    last = next((index for index in range(len(times) - 1, -1, -1) if times[index] <= stop), None)
    if last is None or last - first < 2:
        raise MeasurementError(f"ring {name}: too few samples between "
                               f"{start * 1e6:.4g} and {stop * 1e6:.4g} us")

    crossings, longest = qualified_crossings(times[first:last + 1], vd[first:last + 1], FLOOR)
    found = [time for time, _ in crossings]
    if len(found) < least + 1:
        raise MeasurementError(f"ring {name}: {max(len(found), longest)} qualified crossings between "
                               f"{start * 1e6:.4g} and {stop * 1e6:.4g} us, at least {least + 1} are needed")
    period = (found[-1] - found[0]) / (len(found) - 1)
    if found[0] - times[first] > 2 * period:
        raise MeasurementError(f"ring {name}: a weak cycle breaks the qualified crossings "
                               f"between {start * 1e6:.4g} and {found[0] * 1e6:.4g} us")
    return found


def mean_frequency(crossings):
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


# Lag of ring B behind ring A

def phase_difference(crossings_a, crossings_b):
    """Return (time, cycles) pairs of A's phase minus B's phase, unwrapped.

    A's phase at each of B's crossings is interpolated between A's bounding
    crossings, and B's phase there is its own crossing count, so the slope
    is fA - fB. Crossings of B outside A's first and last are left out.
    """
    points = []
    index = 0
    for count, time in enumerate(crossings_b):
        if time < crossings_a[0] or time >= crossings_a[-1]:
            continue
        while crossings_a[index + 1] <= time:
            index += 1
        fraction = (time - crossings_a[index]) / (crossings_a[index + 1] - crossings_a[index])
        points.append((time, index + fraction - count))
    if len(points) < 2:
        raise MeasurementError(f"{len(points)} crossings of ring B lie within ring A's, at least 2 are needed")

    # Start the count near zero
    offset = math.floor(points[0][1] + 0.5)
    return [(time, cycles - offset) for time, cycles in points]


def line_fit(points):
    """Least-squares slope and intercept of (x, y) points."""
    intercept, slope = fit_line([x for x, _ in points], [y for _, y in points])
    return slope, intercept


def wrapped(cycles):
    """Cycles folded into -0.5 to 0.5."""
    return cycles - math.floor(cycles + 0.5)


# Figures of one run

def figures(times, ring_a, ring_b, start=START, pulse=PULSE, least=LEAST):
    """Return the run's figures as (name, value) pairs and its notes."""
    stop = times[-1]
    crossings_a = window_crossings(times, ring_a, start, stop, least, "A")
    crossings_b = window_crossings(times, ring_b, start, stop, least, "B")
    fa = mean_frequency(crossings_a)
    fb = mean_frequency(crossings_b)

    # Slope of the phase difference, whole window and each half
    points = phase_difference(crossings_a, crossings_b)
    slope, intercept = line_fit(points)
    middle = (points[0][0] + points[-1][0]) / 2
    early = [point for point in points if point[0] < middle]
    late = [point for point in points if point[0] >= middle]
    if len(early) < 2 or len(late) < 2:
        raise MeasurementError("too few phase points in one half of the window")
    residual = max(abs(cycles - (slope * time + intercept)) for time, cycles in points)

    # Kick's shift of B's lag
    shift = kick_shift(times, ring_a, ring_b, pulse, slope)

    notes = [f"window {start * 1e6:.4g} to {stop * 1e6:.4g} us: "
             f"{len(crossings_a) - 1} periods of ring A, {len(crossings_b) - 1} of ring B, "
             f"{len(points)} phase points"]
    values = [
        ("fa_mhz", fa / 1e6),
        ("fb_mhz", fb / 1e6),
        ("diff_mean_hz", fa - fb),
        ("diff_phase_hz", slope),
        ("diff_phase_early_hz", line_fit(early)[0]),
        ("diff_phase_late_hz", line_fit(late)[0]),
        ("phase_residual_cycles", residual),
        ("lag_start_cycles", wrapped(slope * start + intercept)),
        ("lag_shift_cycles", shift),
    ]
    return values, notes


def kick_shift(times, ring_a, ring_b, pulse, difference):
    """Change of B's lag behind A across the kick, in cycles from -0.5 to 0.5.

    The lag before is the mean over the microsecond before pulse, and the lag
    after is the mean over one microsecond that starts half a microsecond
    after it, so the kick must fall in between. The drift at the rate
    difference (fA - fB) between the two mean times is taken off.
    """
    means = []
    for start in (pulse - SHIFT_SPAN, pulse + SHIFT_SETTLE):
        stop = start + SHIFT_SPAN
        crossings_a = window_crossings(times, ring_a, start, stop, 3, "A")
        crossings_b = window_crossings(times, ring_b, start, stop, 3, "B")
        points = phase_difference(crossings_a, crossings_b)
        means.append((sum(time for time, _ in points) / len(points),
                      sum(cycles for _, cycles in points) / len(points)))
    (before_time, before), (after_time, after) = means
    return wrapped(after - before - difference * (after_time - before_time))


# Line through the differences of several runs

def balance_fit(pairs):
    """Fit fA - fB against the input and return the slope, the zero and the largest residual.

    pairs holds (input in uV, fA - fB in Hz) for two or more distinct inputs.
    The slope is in Hz per uV and the zero is the input in uV where the line
    crosses zero.
    """
    if len(pairs) < 2 or len({vin for vin, _ in pairs}) < 2:
        raise MeasurementError(f"{len(pairs)} runs at {len({vin for vin, _ in pairs})} inputs, "
                               f"at least 2 inputs are needed for a line")
    for vin, difference in pairs:
        if not (math.isfinite(vin) and math.isfinite(difference)):
            raise MeasurementError(f"the run at {vin!r} uV reads {difference!r} Hz")
    slope, intercept = line_fit(pairs)
    if slope == 0:
        raise MeasurementError("fA - fB does not move with the input, so the line has no zero")
    residual = max(abs(difference - (slope * vin + intercept)) for vin, difference in pairs)
    return slope, -intercept / slope, residual


def parse_pairs(text):
    """Read pairs written as VIN_UV:DIFF_HZ with spaces between them."""
    pairs = []
    for field in text.split():
        vin, colon, difference = field.partition(":")
        try:
            if not colon:
                raise ValueError
            pairs.append((float(vin), float(difference)))
        except ValueError:
            raise argparse.ArgumentTypeError(f"expected VIN_UV:DIFF_HZ, not {field!r}") from None
    return pairs


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(description="Frequencies and phase of the two rings from a balance.sp run.")
    parser.add_argument("file", nargs="?", default=default_path("balance.txt"),
                        help="wrdata file of balance.sp (default: balance.txt in $SIGNOFF_DIR)")
    parser.add_argument("--start", type=float, default=START, help="start of the analysis window in seconds")
    parser.add_argument("--run-end", type=float, default=RUN_END, help="end of the deck's transient in seconds")
    parser.add_argument("--pulse", type=float, default=PULSE, help="earliest time of the kick into ring B in seconds")
    parser.add_argument("--least", type=int, default=LEAST, help="least qualified periods of each ring in the window")
    parser.add_argument("--fit", type=parse_pairs, metavar="PAIRS",
                        help="fit a line through fA - fB of several runs, given as --fit='VIN_UV:DIFF_HZ ...', "
                             "in place of reading a file")
    arguments = parser.parse_args(argv)

    # Line through several runs
    if arguments.fit is not None:
        try:
            slope, zero, residual = balance_fit(arguments.fit)
        except MeasurementError as error:
            print(f"analyse.py: error: {error}", file=sys.stderr)
            return 1
        print(f"slope_hz_per_uv = {slope:.8g}")
        print(f"zero_uv = {zero:.8g}")
        print(f"residual_hz = {residual:.6g}")
        return 0

    return print_figures("analyse.py", arguments.file, VECTORS, arguments.run_end,
                         lambda times, columns: figures(times, *rings(columns), arguments.start,
                                                        arguments.pulse, arguments.least))

if __name__ == "__main__":
    sys.exit(main())
