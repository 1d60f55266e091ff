#!/usr/bin/env python3
"""Tail-to-replica current ratio"""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from channel_post import default_path, read_table, report
from frequency import MeasurementError

RINGS = (("a", "xringa"), ("b", "xringb"))

# Stage 1's tail device, the EN switch below it and the replica mirror stack
TAIL = "x1.xm5"
SWITCH = "xms1"
REPLICA = ("xmmr1", "xmmr2", "xmmr3", "xmmr4")

# Band of the ratio over which the rings' sensitivities were measured
BAND = (2.02, 2.14)

# Largest relative difference between readings of one current
AGREEMENT = 0.01


def column_name(ring, device):
    return f"@m.xdut.{ring}.{device}.msky130_fd_pr__nfet_g5v0d10v5[id]"


def header():
    return ["i-sweep"] + [column_name(ring, device) for _, ring in RINGS for device in (TAIL, SWITCH) + REPLICA]


def read_currents(path):
    """Return each ring's tail, switch and replica currents from the one-point sweep of benches/ratio.sp."""
    rows = read_table(path, header(), least=1)
    if len(rows) != 1:
        raise MeasurementError(f"{path}: {len(rows)} operating points, expected 1")
    values = rows[0][1:]
    currents = {}
    per_ring = 2 + len(REPLICA)
    for index, (name, _) in enumerate(RINGS):
        block = [abs(value) for value in values[index * per_ring:(index + 1) * per_ring]]
        currents[name] = (block[0], block[1], block[2:])
    return currents


def agree(values):
    return max(values) - min(values) <= AGREEMENT * max(values)


def ring_ratio(name, tail, switch, replica):
    """Return one ring's tail current over its replica current.

    The switch carries the tail's current and the four replica devices carry
    one current, so readings that disagree mean a wrong probe and fail.
    """
    if min([tail, switch] + list(replica)) <= 0:
        raise MeasurementError(f"ring {name.upper()} carries no current in its tail or its replica")
    if not agree([tail, switch]):
        raise MeasurementError(f"ring {name.upper()}'s tail reads {tail:.6g} A and its switch {switch:.6g} A")
    if not agree(replica):
        raise MeasurementError(f"ring {name.upper()}'s replica devices read "
                               + ", ".join(f"{value:.6g}" for value in replica) + " A")
    return tail / (sum(replica) / len(replica))


def band_margin(ratio):
    """Return the distance of a ratio inside the band's nearer end, negative outside."""
    return min(ratio - BAND[0], BAND[1] - ratio)


def figures(currents):
    """Return each ring's ratio, the worse ring's ratio and 1 when both lie in the band or 0."""
    ratios = [(name, ring_ratio(name, *currents[name])) for name, _ in RINGS]
    values = [(f"tail_replica_ratio_{name}", ratio) for name, ratio in ratios]
    worse = min(ratios, key=lambda item: band_margin(item[1]))
    values.append(("tail_replica_ratio", worse[1]))
    values.append(("ratio_in_band", 1 if all(band_margin(ratio) >= 0 for _, ratio in ratios) else 0))
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tail-to-replica current ratio from benches/ratio.sp.")
    parser.add_argument("file", nargs="?", default=default_path("ratio.txt"))
    arguments = parser.parse_args(argv)
    return report("ratio.py", lambda: (figures(read_currents(arguments.file)), []))

if __name__ == "__main__":
    sys.exit(main())
