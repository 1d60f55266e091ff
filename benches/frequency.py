#!/usr/bin/env python3
"""Ring frequency detector"""

import argparse
import math
import sys
from collections import namedtuple

Measurement = namedtuple("Measurement", "frequency swing found needed note")


class MeasurementError(ValueError):
    pass


# Parameter and sample checks

def check_parameters(floor, settle, periods):
    if isinstance(floor, bool) or not isinstance(floor, (int, float)):
        raise MeasurementError(f"floor must be a number of volts, not {floor!r}")
    if not math.isfinite(floor) or floor <= 0:
        raise MeasurementError(f"floor must be a positive number of volts, not {floor!r}")
    for name, count in (("settle", settle), ("periods", periods)):
        if isinstance(count, bool) or not isinstance(count, int):
            raise MeasurementError(f"{name} must be a whole count, not {count!r}")
        if count <= 0:
            raise MeasurementError(f"{name} must be a positive count, not {count}")


def check_samples(times, vd):
    if len(times) != len(vd):
        raise MeasurementError(f"{len(times)} times against {len(vd)} voltages")
    if len(times) < 2:
        raise MeasurementError(f"{len(times)} samples, at least 2 are needed")
    for index, (time, value) in enumerate(zip(times, vd)):
        if not (math.isfinite(time) and math.isfinite(value)):
            raise MeasurementError(f"sample {index} is not a finite number ({time!r}, {value!r})")
        if index and time <= times[index - 1]:
            raise MeasurementError(
                f"time does not increase at sample {index} ({times[index - 1]!r} then {time!r})")


# Qualified rising crossings

def qualified_crossings(times, vd, floor, wanted=None):
    """Return the qualified rising crossings of vd and the longest run of them.

    A crossing counts when vd has fallen below -floor/2 and then rises above
    +floor/2. Its time is the interpolated zero crossing just before that rise,
    so a growing or shrinking swing does not move it. Each crossing is a
    (time, sample index) pair.

    A cycle too weak to qualify between two qualified crossings would stretch
    one measured period over two, so the run starts again after it. Such
    cycles are counted through a second band of +/-floor/20, so one smaller
    than a tenth of the floor goes unseen.
    """
    half = floor / 2
    inner = floor / 20
    crossings = []
    longest = 0
    band = None
    inner_band = None
    rises = 0
    zero = None

    for index, value in enumerate(vd):
        # Track the latest rising zero crossing
        if index and vd[index - 1] <= 0 < value:
            before = vd[index - 1]
            start = times[index - 1]
            fraction = -before / (value - before)
            zero = (start + fraction * (times[index] - start), index)

        # Count every cycle through the inner band
        if value > inner:
            if inner_band == "low":
                rises += 1
            inner_band = "high"
        elif value < -inner:
            inner_band = "low"

        # Qualify rises through the full band
        if band == "low" and value > half:
            if rises > 1:
                longest = max(longest, len(crossings))
                crossings = []
            crossings.append(zero)
            rises = 0
            band = "high"
            if len(crossings) == wanted:
                break
        elif value < -half:
            band = "low"

    return crossings, max(longest, len(crossings))


def measure(times, vd, floor, settle, periods):
    """Measure the frequency of vd over a fixed count of qualified periods.

    The first settle qualified rising crossings are skipped and the next
    periods + 1 bound the measured periods. Too few qualified crossings give
    frequency 0 and say how many were found.
    """
    check_parameters(floor, settle, periods)
    check_samples(times, vd)
    needed = settle + periods + 1
    crossings, found = qualified_crossings(times, vd, floor, needed)
    note = f"qualified crossings found {found} of {needed} needed"
    if len(crossings) < needed:
        return Measurement(0.0, 0.0, found, needed, note)

    # Frequency over the measured periods
    window = crossings[settle:needed]
    frequency = periods / (window[-1][0] - window[0][0])

    # Mean peak-to-peak of the measured periods
    total = 0.0
    for (_, first), (_, last) in zip(window, window[1:]):
        span = vd[first:last]
        total += max(span) - min(span)
    return Measurement(frequency, total / periods, found, needed, note)


# ngspice wrdata files

def read_wrdata(path, pcol=1, ncol=None):
    """Read time and vd = column pcol - column ncol from an ngspice wrdata file."""
    for name, column in (("pcol", pcol), ("ncol", ncol)):
        whole = isinstance(column, int) and not isinstance(column, bool)
        if column is not None and not (whole and column >= 1):
            raise MeasurementError(f"{name} must be a column number of 1 or more, not {column!r}")
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from error

    times = []
    vd = []
    width = None
    header = None
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue

        # Accept one header line of vector names
        if width is None and header is None and not any(is_number(field) for field in fields):
            header = len(fields)
            continue

        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}: line {number} does not parse: {line.strip()!r}") from None
        if len(values) < 2:
            raise MeasurementError(f"{path}: line {number} has 1 column, at least 2 are needed")
        if width is None:
            width = len(values)
            if header is not None and header != width:
                raise MeasurementError(f"{path}: header names {header} columns but the data has {width}")
            for name, column in (("pcol", pcol), ("ncol", ncol)):
                if column is not None and column >= width:
                    raise MeasurementError(f"{path}: {name} {column} is past the last column ({width - 1})")
        elif len(values) != width:
            raise MeasurementError(f"{path}: line {number} has {len(values)} columns, expected {width}")

        times.append(values[0])
        vd.append(values[pcol] - values[ncol] if ncol is not None else values[pcol])

    if not times:
        raise MeasurementError(f"{path}: no data lines")
    return times, vd


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Frequency and differential swing of a ring from an ngspice wrdata file.")
    parser.add_argument("file", help="wrdata text file, time in column 0")
    parser.add_argument("--floor", type=float, required=True,
                        help="swing floor in volts, half the designed differential swing")
    parser.add_argument("--settle", type=int, required=True, help="qualified rising crossings skipped first")
    parser.add_argument("--periods", type=int, required=True, help="periods measured after settling")
    parser.add_argument("--pcol", type=int, default=1, help="column of v(p), or of vd without --ncol")
    parser.add_argument("--ncol", type=int, help="column of v(n)")
    parser.add_argument("--name", default="f", help="prefix of the printed figures")
    arguments = parser.parse_args(argv)

    try:
        times, vd = read_wrdata(arguments.file, arguments.pcol, arguments.ncol)
        result = measure(times, vd, arguments.floor, arguments.settle, arguments.periods)
    except MeasurementError as error:
        print(f"frequency.py: error: {error}", file=sys.stderr)
        return 1

    print(f"{arguments.name}: {result.note}")
    print(f"{arguments.name}_mhz = {result.frequency / 1e6:.9g}")
    print(f"{arguments.name}_swing_v = {result.swing:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
