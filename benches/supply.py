#!/usr/bin/env python3
"""Supply bench figures"""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from channel_post import FLOOR, PERIODS, SETTLE, default_path, find_plateau, print_figures, time_mean
from frequency import MeasurementError, qualified_crossings
from ring_bench import enable_edge

# Vectors of benches/supply.sp after the time
VECTORS = ("v(outa_p)", "v(outa_n)", "v(inp)", "v(inn)", "v(en)", "i(vdd)")

# End of the deck's transient
RUN_END = 4.4e-6

# Input plateaus by figure name, in volts
PLATEAUS = (("m20", -0.020), ("0", 0.0), ("p20", 0.020))

# Settling time before the window of a plateau without measured periods
FALLBACK_SETTLE = 0.5e-6


# Input plateaus

def plateau_window(times, vd, first, last, rise):
    """Return the averaging window of one plateau, ring A's frequency on it and a note.

    The window is the measured periods of ring A after the settling periods,
    counted from EN rising or from the plateau's start, whichever is later.
    Without enough qualified crossings it is the whole plateau after a fixed
    settling time, because a stopped ring still draws current.
    """
    start = max(times[first], rise)
    stop = times[last]
    if start >= stop:
        raise MeasurementError(f"EN rises at {rise * 1e6:.4g} us, after the plateau ends at {stop * 1e6:.4g} us")
    begin = next(index for index in range(first, last + 1) if times[index] >= start)

    # Measured periods of ring A
    needed = SETTLE + PERIODS + 1
    crossings, found = qualified_crossings(times[begin:last + 1], vd[begin:last + 1], FLOOR, needed)
    if len(crossings) >= needed:
        window = (crossings[SETTLE][0], crossings[needed - 1][0])
        frequency = PERIODS / (window[1] - window[0])
        note = f"the {PERIODS} measured periods of ring A"
    else:
        window = (start + FALLBACK_SETTLE, stop)
        if window[0] >= window[1]:
            raise MeasurementError(f"the plateau from {start * 1e6:.4g} to {stop * 1e6:.4g} us is shorter "
                                   f"than the {FALLBACK_SETTLE * 1e6:g} us settling time")
        frequency = 0.0
        note = (f"the plateau after {FALLBACK_SETTLE * 1e6:g} us of settling, "
                f"because ring A has {found} of {needed} qualified crossings")
    return window, frequency, f"window {window[0] * 1e6:.4f} to {window[1] * 1e6:.4f} us, {note}"


# Figures

def figures(times, columns):
    """Return the bench's figures as (name, value) pairs and its notes."""
    rise, _, _ = enable_edge(times, columns["v(en)"])
    vd = [high - low for high, low in zip(columns["v(outa_p)"], columns["v(outa_n)"])]
    vin = [high - low for high, low in zip(columns["v(inp)"], columns["v(inn)"])]
    current = columns["i(vdd)"]

    # Average the supply current on each plateau
    notes = []
    currents = []
    frequencies = []
    for name, level in PLATEAUS:
        first, last = find_plateau(vin, level)
        window, frequency, note = plateau_window(times, vd, first, last, rise)
        notes.append(f"idd_{name}: {note}")
        currents.append((f"idd_{name}_ua", -time_mean(times, current, *window) * 1e6))
        frequencies.append((f"fa_{name}_mhz", frequency / 1e6))

    values = currents + [("idd_ua", max(value for _, value in currents))] + frequencies
    return values, notes


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the supply bench from its wrdata file.")
    parser.add_argument("file", nargs="?", default=default_path("supply.txt"),
                        help="wrdata file of benches/supply.sp (default: supply.txt in $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    return print_figures("supply.py", arguments.file, VECTORS, RUN_END, figures)


if __name__ == "__main__":
    sys.exit(main())
