"""Channel bench post-processing"""

import math
import os
import sys
from collections import namedtuple

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from frequency import MeasurementError, check_samples, read_wrdata

# Half the designed differential swing of 1 V
FLOOR = 0.5

# Slowest ring that every window must read, the centre row's 4 MHz less 10%
SLOWEST = 3.6e6

# EN from the running bias: high at the operating point, low for 10 ns to
# unbalance every stage, rising through half its step at 31.5 ns
EN_PWL = "pwl(0 {vdd} 20n {vdd} 21n 0 31n 0 32n {vdd})"
EN_RISE = 31.5e-9

# Latest first qualified crossing of a ring after EN rises, about 1.5 times
# the 0.35 to 0.39 us of the extracted channel
START = 0.6e-6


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


# Measurement windows

class Window(namedtuple("Window", "begin end periods")):
    """A stretch of a run from begin to end in which a ring must complete a count of periods."""

    __slots__ = ()

    @property
    def lowest(self):
        """Frequency of the slowest ring whose periods fit the window."""
        return self.periods / (self.end - self.begin)

    def spare(self, frequency=SLOWEST):
        """Periods that a ring at frequency has to spare in the window."""
        return (self.end - self.begin) * frequency - self.periods

    def note(self):
        return (f"window {self.begin * 1e6:.4f} to {self.end * 1e6:.4f} us for {self.periods} periods, "
                f"reads rings down to {self.lowest / 1e6:.4g} MHz, "
                f"{self.spare():.3g} periods to spare at {SLOWEST / 1e6:g} MHz")


def after_start(end, needed, rise=EN_RISE):
    """Window of needed qualified crossings of a ring that starts when EN rises.

    The first crossing comes at the latest START after EN, so the window
    begins there and holds the needed - 1 periods after it.
    """
    return Window(rise + START, end, needed - 1)


def on_plateau(begin, end, needed):
    """Window of needed qualified crossings of a running ring on an input plateau.

    The first crossing after the plateau begins can come a whole period
    later, so the window holds as many periods as crossings.
    """
    return Window(begin, end, needed)


# Enable edges

def enable_edges(times, en):
    """Return the times and directions (+1 rising, -1 falling) at which EN crosses half its swing."""
    low = min(en)
    high = max(en)
    if high - low < 1.0:
        raise MeasurementError(f"EN does not switch (from {low:.3g} V to {high:.3g} V)")
    half = (low + high) / 2
    edges = []
    for index in range(1, len(en)):
        before, after = en[index - 1], en[index]
        if (before < half) != (after < half):
            fraction = (half - before) / (after - before)
            time = times[index - 1] + fraction * (times[index] - times[index - 1])
            edges.append((time, 1 if after > before else -1))
    return edges


# Printing a bench's figures

def figure_text(name, value):
    """A figure as printed: whole numbers as they are, frequencies to 9 digits, the rest to 6."""
    if isinstance(value, int) and not isinstance(value, bool):
        return f"{name} = {value:d}"
    return f"{name} = {value:.9g}" if name.endswith("_mhz") else f"{name} = {value:.6g}"


def report(script, compute):
    """Print the notes and figures that compute() returns, and return the exit status.

    compute() returns the (name, value) pairs and the notes. A run that cannot
    be read or measured prints one error line and returns 1.
    """
    try:
        values, notes = compute()
    except MeasurementError as error:
        print(f"{script}: error: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(note)
    for name, value in values:
        print(figure_text(name, value))
    return 0


def print_figures(script, path, vectors, end, figures):
    """Read a bench's wrdata file, print its notes and figures, and return the exit status.

    figures(times, columns) returns the (name, value) pairs and the notes.
    """
    def compute():
        times, columns = read_columns(path, vectors)
        check_end(path, times, end)
        return figures(times, columns)

    return report(script, compute)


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
