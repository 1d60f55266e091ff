#!/usr/bin/env python3
"""Supply bench figures"""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from channel_post import (EN_RISE, FLOOR, after_start, default_path, enable_edges, on_plateau, print_figures,
                          time_mean)
from frequency import MeasurementError, qualified_crossings

# Vectors of benches/supply.sp after the time
VECTORS = ("v(outa_p)", "v(outa_n)", "v(inp)", "v(inn)", "v(en)", "i(vdd)")

# End of the deck's transient
RUN_END = 6.86e-6

# Input plateaus: figure name, level in volts, and the times in seconds at
# which the input reaches the level and leaves it (or EN falls, after the last)
PLATEAUS = (
    ("m20", -0.020, 0.0, 2.35e-6),
    ("0", 0.0, 2.36e-6, 4.35e-6),
    ("p20", 0.020, 4.36e-6, 6.35e-6),
)

# A plateau's input must stay this close to its level
PLATEAU_TOLERANCE = 1e-3

# Qualified periods of ring A skipped and measured on each plateau
SETTLE = 2
PERIODS = 3

# Settling time before the window of a plateau without measured periods
FALLBACK_SETTLE = 0.5e-6

# The disabled current is averaged over DISABLED_SPAN from DISABLED_SETTLE after EN falls
DISABLED_SETTLE = 0.3e-6
DISABLED_SPAN = 0.2e-6


# Windows

def windows():
    """Window of ring A's qualified crossings on each plateau, as (name, window) pairs."""
    needed = SETTLE + PERIODS + 1
    return [(name, after_start(stop, needed) if start <= EN_RISE else on_plateau(start, stop, needed))
            for name, _, start, stop in PLATEAUS]


def sample_range(times, start, stop):
    """First and last sample index from start to stop."""
    first = next((index for index, time in enumerate(times) if time >= start), None)
    last = next((index for index in range(len(times) - 1, -1, -1) if times[index] <= stop), None)
    if first is None or last is None or last <= first:
        raise MeasurementError(f"the run holds no samples from {start * 1e6:.4g} to {stop * 1e6:.4g} us")
    return first, last


# Enable

def enable_times(times, en):
    """Return the times at which EN rises after its pulse and falls after the last plateau."""
    if en[0] < max(en) / 2:
        raise MeasurementError(f"EN starts at {en[0]:.3g} V, so the run does not start from the running bias")
    edges = enable_edges(times, en)
    rises = [time for time, direction in edges if direction > 0]
    if not rises:
        raise MeasurementError("EN does not rise after its pulse")
    rise = rises[0]
    falls = [time for time, direction in edges if direction < 0 and time > rise]
    if not falls:
        raise MeasurementError("EN does not fall after the plateaus")
    return rise, falls[0], edges


# Plateaus

def plateau_window(times, vd, vin, plateau, rise, fall):
    """Return the averaging window of one plateau, ring A's frequency on it and a note.

    The window is the measured periods of ring A after the settling periods,
    counted from EN rising or from the plateau's start, whichever is later.
    Without enough qualified crossings it is the whole plateau after a fixed
    settling time, because a stopped ring still draws current.
    """
    name, level, start, stop = plateau
    label = f"{level * 1e3:+g} mV"

    # Hold the input and EN to the schedule
    first, last = sample_range(times, start, stop)
    if any(abs(value - level) > PLATEAU_TOLERANCE for value in vin[first:last + 1]):
        raise MeasurementError(f"the input is not at {label} from {start * 1e6:.4g} to {stop * 1e6:.4g} us")
    if fall < stop:
        raise MeasurementError(f"EN falls at {fall * 1e6:.4g} us, before the {label} plateau ends "
                               f"at {stop * 1e6:.4g} us")
    begin = max(start, rise)
    if begin >= stop:
        raise MeasurementError(f"EN rises at {rise * 1e6:.4g} us, after the {label} plateau ends "
                               f"at {stop * 1e6:.4g} us")
    first, last = sample_range(times, begin, stop)

    # Measured periods of ring A
    needed = SETTLE + PERIODS + 1
    crossings, found = qualified_crossings(times[first:last + 1], vd[first:last + 1], FLOOR, needed)
    if len(crossings) >= needed:
        window = (crossings[SETTLE][0], crossings[needed - 1][0])
        frequency = PERIODS / (window[1] - window[0])
        note = f"the {PERIODS} measured periods of ring A"
    else:
        window = (begin + FALLBACK_SETTLE, stop)
        if window[0] >= window[1]:
            raise MeasurementError(f"the plateau from {begin * 1e6:.4g} to {stop * 1e6:.4g} us is shorter "
                                   f"than the {FALLBACK_SETTLE * 1e6:g} us settling time")
        frequency = 0.0
        note = (f"the plateau after {FALLBACK_SETTLE * 1e6:g} us of settling, "
                f"because ring A has {found} of {needed} qualified crossings")
    return window, frequency, f"window {window[0] * 1e6:.4f} to {window[1] * 1e6:.4f} us, {note}"


# Disabled

def disabled_window(times, edges, fall):
    """Return the window of the disabled current after EN falls, in which EN must stay low."""
    window = (fall + DISABLED_SETTLE, fall + DISABLED_SETTLE + DISABLED_SPAN)
    if window[1] > times[-1]:
        raise MeasurementError(f"the run ends at {times[-1] * 1e6:.4g} us, before the disabled window "
                               f"ends at {window[1] * 1e6:.4g} us")
    for time, direction in edges:
        if direction > 0 and fall < time < window[1]:
            raise MeasurementError(f"EN rises again at {time * 1e6:.4g} us, before the disabled window "
                                   f"ends at {window[1] * 1e6:.4g} us")
    return window


# Figures

def figures(times, columns):
    """Return the bench's figures as (name, value) pairs and its notes."""
    rise, fall, edges = enable_times(times, columns["v(en)"])
    vd = [high - low for high, low in zip(columns["v(outa_p)"], columns["v(outa_n)"])]
    vin = [high - low for high, low in zip(columns["v(inp)"], columns["v(inn)"])]
    current = columns["i(vdd)"]

    # Average the supply current on each plateau
    notes = [f"fa_{name}: {window.note()}" for name, window in windows()]
    currents = []
    frequencies = []
    for plateau in PLATEAUS:
        name = plateau[0]
        window, frequency, note = plateau_window(times, vd, vin, plateau, rise, fall)
        notes.append(f"idd_{name}: {note}")
        currents.append((f"idd_{name}_ua", -time_mean(times, current, *window) * 1e6))
        frequencies.append((f"fa_{name}_mhz", frequency / 1e6))

    # Average it with EN low, and over the span before as a sign of settling
    start, stop = disabled_window(times, edges, fall)
    disabled = -time_mean(times, current, start, stop) * 1e6
    before = -time_mean(times, current, start - DISABLED_SPAN, start) * 1e6
    notes.append(f"idd_disabled: EN falls at {fall * 1e6:.4f} us, window {start * 1e6:.4f} to {stop * 1e6:.4f} us, "
                 f"the {DISABLED_SPAN * 1e6:g} us before it average {before:.4g} uA")

    values = currents + [("idd_ua", max(value for _, value in currents)), ("idd_disabled_ua", disabled)]
    return values + frequencies, notes


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the supply bench from its wrdata file.")
    parser.add_argument("file", nargs="?", default=default_path("supply.txt"),
                        help="wrdata file of benches/supply.sp (default: supply.txt in $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    return print_figures("supply.py", arguments.file, VECTORS, RUN_END, figures)


if __name__ == "__main__":
    sys.exit(main())
