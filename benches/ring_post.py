#!/usr/bin/env python3
"""Ring bench figures"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from frequency import MeasurementError, measure, read_wrdata

# Half the designed differential swing of 1 V
FLOOR = 0.5
SETTLE = 10
PERIODS = 20


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    name = sys.argv[1] if len(sys.argv) > 1 else "ring4"
    path = os.path.join(folder, f"{name}.txt")
    try:
        for label, pcol, ncol in (("f", 1, 2), ("f_stage1", 3, 4)):
            times, vd = read_wrdata(path, pcol, ncol)
            result = measure(times, vd, FLOOR, SETTLE, PERIODS)
            print(f"{label}: {result.note}")
            print(f"{label}_mhz = {result.frequency / 1e6:.9g}")
            print(f"{label}_swing_v = {result.swing:.6g}")
    except MeasurementError as error:
        print(f"ring_post.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
