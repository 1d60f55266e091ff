#!/usr/bin/env python3
"""Figures of one tuning point, at the centre bench's count and at the tuning bench's"""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import centre
import tuning
from channel_post import default_path, print_figures
from tuning_decks import POINT_END

# Counts by the name that prefixes their figures
COUNTS = (("centre_count", centre.SETTLE, centre.PERIODS), ("tuning_count", tuning.SETTLE, tuning.PERIODS))


def figures(times, columns):
    """Return both rings' frequencies at each count as (name, value) pairs, and notes."""
    values = []
    notes = []
    for prefix, settle, periods in COUNTS:
        found, found_notes = centre.figures(times, columns, settle, periods, POINT_END)
        notes += [f"{prefix} ({settle} settling, {periods} measured): {note}" for note in found_notes]
        values += [(f"{prefix}_{name}", value) for name, value in found if name in ("fa_mhz", "fb_mhz")]
    return values, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of a tuning point deck from its wrdata file.")
    parser.add_argument("file", nargs="?", default=default_path("tuning_point.txt"),
                        help="wrdata file of the deck (default: tuning_point.txt in $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    return print_figures("tuning_point.py", arguments.file, centre.VECTORS, POINT_END, figures)


if __name__ == "__main__":
    sys.exit(main())
