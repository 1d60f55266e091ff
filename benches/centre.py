#!/usr/bin/env python3
"""Centre bench figures"""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from channel_post import FLOOR, after_start, default_path, print_figures
from frequency import measure, qualified_crossings

# Vectors of benches/centre.sp after the time
VECTORS = ("v(outa_p)", "v(outa_n)", "v(outb_p)", "v(outb_n)")
RINGS = (("A", "v(outa_p)", "v(outa_n)"), ("B", "v(outb_p)", "v(outb_n)"))

# Qualified periods skipped after the start and measured
SETTLE = 3
PERIODS = 3

# End of the deck's transient
RUN_END = 2.6e-6

# Mismatch printed when a ring does not oscillate, the largest a pair can read
FAILED_MISMATCH = 200.0


def window(settle=SETTLE, periods=PERIODS, end=RUN_END):
    """Window in which both rings must give their qualified crossings."""
    return after_start(end, settle + periods + 1)


def figures(times, columns, settle=SETTLE, periods=PERIODS, end=RUN_END):
    """Return the bench's figures as (name, value) pairs and its notes."""
    values = []
    notes = [f"f0: {window(settle, periods, end).note()}"]
    frequencies = {}
    for ring, pname, nname in RINGS:
        vd = [high - low for high, low in zip(columns[pname], columns[nname])]
        result = measure(times, vd, FLOOR, settle, periods)
        _, available = qualified_crossings(times, vd, FLOOR)
        notes.append(f"f0 ring {ring}: {result.note}, {available} in the run")
        frequencies[ring] = result.frequency
        values.append(("f0_mhz", result.frequency / 1e6))
        values.append((f"f{ring.lower()}_mhz", result.frequency / 1e6))
        values.append((f"swing_{ring.lower()}_v", result.swing))

    # Mismatch of ring A against ring B, signed
    fa, fb = frequencies["A"], frequencies["B"]
    if fa > 0 and fb > 0:
        values.append(("ring_mismatch_pct", 100 * (fa - fb) / ((fa + fb) / 2)))
    else:
        stopped = [ring for ring, _, _ in RINGS if frequencies[ring] <= 0]
        which = "rings A and B" if len(stopped) == 2 else f"ring {stopped[0]}"
        notes.append(f"ring_mismatch: {which} without qualified oscillation, "
                     f"so the mismatch cannot be measured and reads {FAILED_MISMATCH:g}")
        values.append(("ring_mismatch_pct", FAILED_MISMATCH))
    return values, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the centre bench from its wrdata file.")
    parser.add_argument("file", nargs="?", default=default_path("centre.txt"),
                        help="wrdata file of benches/centre.sp (default: centre.txt in $SIGNOFF_DIR)")
    parser.add_argument("--settle", type=int, default=SETTLE, help="qualified periods skipped after the start")
    parser.add_argument("--periods", type=int, default=PERIODS, help="qualified periods measured")
    parser.add_argument("--run-end", type=float, default=RUN_END, help="end of the deck's transient in seconds")
    arguments = parser.parse_args(argv)

    return print_figures("centre.py", arguments.file, VECTORS, arguments.run_end,
                         lambda times, columns: figures(times, columns, arguments.settle, arguments.periods,
                                                        arguments.run_end))


if __name__ == "__main__":
    sys.exit(main())
