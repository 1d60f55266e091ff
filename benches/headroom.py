#!/usr/bin/env python3
"""Transconductor headroom figures"""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from channel_post import read_table
from frequency import MeasurementError

# Devices of benches/headroom.sp, each with its vds and vdsat columns
DEVICES = (("tail", "xmta2"), ("tail", "xmtb2"), ("pair", "xmina"), ("pair", "xminb"))


def column_name(device, parameter):
    return f"@m.xdut.xgm.{device}.msky130_fd_pr__pfet_g5v0d10v5[{parameter}]"


def read_sweep(path):
    """Return the swept common mode and each device's saturation margin |vds| - |vdsat|."""
    header = ["v-sweep"] + [column_name(device, parameter) for _, device in DEVICES for parameter in ("vds", "vdsat")]
    rows = read_table(path, header)
    sweep = [row[0] for row in rows]
    margins = {device: [] for _, device in DEVICES}
    for row in rows:
        for index, (_, device) in enumerate(DEVICES):
            vds, vdsat = row[1 + 2 * index], row[2 + 2 * index]
            margins[device].append(abs(vds) - abs(vdsat))
    return sweep, margins


def at(sweep, values, point):
    """Return values linearly interpolated at one point of the sweep."""
    if not sweep[0] <= point <= sweep[-1]:
        raise MeasurementError(f"common mode {point} V lies outside the sweep {sweep[0]} to {sweep[-1]} V")
    for index in range(1, len(sweep)):
        if sweep[index] >= point:
            low, high = sweep[index - 1], sweep[index]
            share = (point - low) / (high - low) if high > low else 0.0
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def saturated_range(sweep, margins, centre):
    """Return the common-mode range around centre over which every margin is positive."""
    worst = [min(margins[device][index] for _, device in DEVICES) for index in range(len(sweep))]
    if at(sweep, worst, centre) <= 0:
        raise MeasurementError(f"a device is out of saturation at the common mode {centre} V")
    start = min(range(len(sweep)), key=lambda index: abs(sweep[index] - centre))
    low = high = start
    while low > 0 and worst[low - 1] > 0:
        low -= 1
    while high < len(sweep) - 1 and worst[high + 1] > 0:
        high += 1
    return sweep[low], sweep[high]


def figures(sweep, margins, centre):
    """Return the smallest margin of each kind at the centre and the saturated range."""
    values = []
    for kind in ("tail", "pair"):
        devices = [device for name, device in DEVICES if name == kind]
        values.append((f"{kind}_margin_v", min(at(sweep, margins[device], centre) for device in devices)))
    low, high = saturated_range(sweep, margins, centre)
    values.append(("cm_low_v", low))
    values.append(("cm_high_v", high))
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="Headroom figures from benches/headroom.sp.")
    parser.add_argument("file", nargs="?", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "headroom.txt"))
    parser.add_argument("--vdd", type=float, default=None, help="supply in volts (default: $SIGNOFF_VDD)")
    arguments = parser.parse_args(argv)
    try:
        vdd = arguments.vdd if arguments.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("headroom.py: error: no supply given (--vdd or SIGNOFF_VDD)", file=sys.stderr)
        return 1
    try:
        sweep, margins = read_sweep(arguments.file)
        values = figures(sweep, margins, vdd / 2)
    except MeasurementError as error:
        print(f"headroom.py: error: {error}", file=sys.stderr)
        return 1
    for name, value in values:
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
