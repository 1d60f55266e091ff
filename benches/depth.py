#!/usr/bin/env python3
"""Modulation depth of the transconductor"""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from channel_post import read_table, report
from frequency import MeasurementError

COLUMNS = ("v-sweep",
           "@m.xdut.xgm.xmda1.msky130_fd_pr__nfet_g5v0d10v5[id]",
           "@m.xdut.xgm.xmdb1.msky130_fd_pr__nfet_g5v0d10v5[id]")

# Half the differential input range, which the sweep of v(inp) spans
HALF_RANGE = 10e-3

# Design I0: IREF through MNR 5 units : MNM 2 units, then the PMOS diode MPD of
# one finger a level to each tail of two fingers a level, 1 uA x 2/5 x 2 = 0.8 uA
IREF = 1e-6
I0_DESIGN = IREF * 2 / 5 * 2

# Largest error of I0 against its design value, in percent
I0_TOLERANCE_PCT = 3.0


def read_sweep(path):
    """Return the swept v(inp) and the output diode currents of ring A and ring B."""
    return read_table(path, COLUMNS, least=3)


def i0_judgement(i0):
    """Return the error of I0 against its design value in percent, and 1 within the tolerance or 0."""
    error = 100 * (i0 / I0_DESIGN - 1)
    return error, 1 if abs(error) <= I0_TOLERANCE_PCT else 0


def figures(rows):
    """Return the depth of each output current, the quiescent current I0 and its error against the design.

    The differential input is twice v(inp), so the sweep's ends are -20 and
    +20 mV. Ring A's current rises with the input and ring B's falls.
    """
    low, high = rows[0], rows[-1]
    if abs(low[0] + HALF_RANGE) > 1e-9 or abs(high[0] - HALF_RANGE) > 1e-9:
        raise MeasurementError(f"the sweep runs from {low[0]} to {high[0]} V, not over +/-{HALF_RANGE} V")
    middle = min(rows, key=lambda row: abs(row[0]))
    values = []
    for index, (name, sign) in enumerate((("a", 1), ("b", -1)), 1):
        quiescent = abs(middle[index])
        if quiescent <= 0:
            raise MeasurementError(f"ring {name.upper()}'s output current is zero at zero input")
        swing = sign * (abs(high[index]) - abs(low[index])) / 2
        values.append((f"depth_{name}_pct", 100 * swing / quiescent))
    i0 = (abs(middle[1]) + abs(middle[2])) / 2
    error, within = i0_judgement(i0)
    values.append(("i0_ua", i0 * 1e6))
    values.append(("i0_error_pct", error))
    values.append(("i0_in_band", within))
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="Modulation depth from benches/depth.sp.")
    parser.add_argument("file", nargs="?", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "depth.txt"))
    arguments = parser.parse_args(argv)
    return report("depth.py", lambda: (figures(read_sweep(arguments.file)), []))

if __name__ == "__main__":
    sys.exit(main())
