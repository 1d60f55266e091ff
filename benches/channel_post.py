"""Channel bench post-processing"""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from frequency import MeasurementError, check_samples, read_wrdata

# Half the designed differential swing of 1 V
FLOOR = 0.5
SETTLE = 2
PERIODS = 3


# Reading a run

def read_columns(path, names):
    """Return the time and the named columns of a wrdata file written with wr_vecnames.

    The header must name exactly the vectors given, after the time, so a deck
    that writes other vectors or a file that lost its header fails here.
    """
    try:
        with open(path) as stream:
            header = stream.readline().split()
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from error
    expected = ["time"] + list(names)
    if header != expected:
        raise MeasurementError(f"{path}: header names {' '.join(header) or 'nothing'}, "
                               f"expected {' '.join(expected)}")

    times = None
    columns = {}
    for column, name in enumerate(names, 1):
        column_times, values = read_wrdata(path, column)
        try:
            check_samples(column_times, values)
        except MeasurementError as error:
            raise MeasurementError(f"{path}: {name}: {error}") from None
        if times is None:
            times = column_times
        columns[name] = values
    return times, columns


def check_end(path, times, end):
    """Fail a run that stops before the deck's transient ends."""
    if times[-1] < end * (1 - 1e-9):
        raise MeasurementError(f"{path}: the run ends at {times[-1] * 1e6:.4g} us, "
                               f"before the transient's end at {end * 1e6:.4g} us")


def default_path(name):
    return os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)


# Printing a bench's figures

def figure_text(name, value):
    """A figure as printed: whole numbers as they are, frequencies to 9 digits, the rest to 6."""
    if isinstance(value, int) and not isinstance(value, bool):
        return f"{name} = {value:d}"
    return f"{name} = {value:.9g}" if name.endswith("_mhz") else f"{name} = {value:.6g}"


def print_figures(script, path, vectors, end, figures):
    """Read a bench's wrdata file, print its notes and figures, and return the exit status.

    figures(times, columns) returns the (name, value) pairs and the notes. A
    file that cannot be read or measured prints one error line and returns 1.
    """
    try:
        times, columns = read_columns(path, vectors)
        check_end(path, times, end)
        values, notes = figures(times, columns)
    except MeasurementError as error:
        print(f"{script}: error: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(note)
    for name, value in values:
        print(figure_text(name, value))
    return 0


# Input plateaus

def find_plateau(vin, level, tolerance=1e-3):
    """Return the first and last sample of the longest run of vin within tolerance of level."""
    longest = None
    first = None
    for index, value in enumerate(vin):
        if abs(value - level) > tolerance:
            first = None
            continue
        if first is None:
            first = index
        if longest is None or index - first > longest[1] - longest[0]:
            longest = (first, index)
    if longest is None or longest[1] == longest[0]:
        raise MeasurementError(f"the input has no plateau at {level * 1e3:+g} mV")
    return longest


# Time averages

def time_mean(times, values, start, stop):
    """Mean of the piecewise linear values between the times start and stop."""
    if not times[0] <= start < stop <= times[-1]:
        raise MeasurementError(f"averaging window {start!r} to {stop!r} is not inside the run")

    # Interpolate at both ends and integrate the samples between
    def value_at(time, index):
        fraction = (time - times[index - 1]) / (times[index] - times[index - 1])
        return values[index - 1] + fraction * (values[index] - values[index - 1])

    index = 1
    while times[index] < start:
        index += 1
    area = 0.0
    time, value = start, value_at(start, index)
    while times[index] < stop:
        area += (value + values[index]) / 2 * (times[index] - time)
        time, value = times[index], values[index]
        index += 1
    area += (value + value_at(stop, index)) / 2 * (stop - time)
    return area / (stop - start)


def read_table(path, header, least=2):
    """Return the rows of a sweep written by wrdata with wr_vecnames, as lists of numbers.

    The header must be exactly the given names, every row must have one
    finite number for each, and the file must hold at least least rows.
    """
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from error
    if not lines or lines[0].split() != list(header):
        found = " ".join(lines[0].split()) if lines else "nothing"
        raise MeasurementError(f"{path}: header names {found or 'nothing'}, expected {' '.join(header)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasurementError(f"{path}: line {number} has {len(fields)} columns, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}: line {number} does not parse: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}: line {number} holds a value that is not finite")
        rows.append(values)
    if len(rows) < least:
        raise MeasurementError(f"{path}: the sweep holds {len(rows)} points, at least {least} are needed")
    return rows
