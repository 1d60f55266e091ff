"""Tuning curve picture from the figures of a tuning bench run

Reads the post log of the tuning bench (fa_<input>_mhz and fb_<input>_mhz
for every plateau) and writes an SVG with two panels: each ring's frequency
against the input, and each curve's deviation from its least-squares line
as a share of the line's span, for ring A, ring B and fA - fB.
"""

import math
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
from frequency import MeasurementError
from tuning import fit_line, nonlinearity_pct

FIGURE = re.compile(r"^f([ab])_(m|p|)(\d+(?:\.\d+)?)_mhz = (\S+)$")

WIDTH = 720
PANEL = 260
LEFT = 80
RIGHT = 20
TOP = 30
GAP = 70
COLOURS = {"A": "#1f5fbf", "B": "#c0392b", "A-B": "#2e7d32"}


def read_curves(path):
    """Return the inputs in volts and ring A's and ring B's frequencies in Hz from a post log."""
    try:
        with open(path) as stream:
            text = stream.read()
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from error
    try:
        return read_curves_from_text(text)
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None


def read_curves_from_text(text):
    """Return the inputs in volts and both rings' frequencies in Hz, lowest input first."""
    curves = {"a": {}, "b": {}}
    for line in text.splitlines():
        if not line.startswith(("fa_", "fb_")):
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise MeasurementError(f"{line.strip()!r} does not parse")
        ring, sign, magnitude, value = match.groups()
        level = float(magnitude) * 1e-3 * (-1 if sign == "m" else 1)
        try:
            curves[ring][level] = float(value) * 1e6
        except ValueError:
            raise MeasurementError(f"{line.strip()!r} does not parse") from None
    if sorted(curves["a"]) != sorted(curves["b"]) or len(curves["a"]) < 3:
        raise MeasurementError(f"ring A has {len(curves['a'])} plateaus and ring B {len(curves['b'])}, "
                               "at least 3 each and the same inputs are needed")
    inputs = sorted(curves["a"])
    if min(curves["a"].values()) <= 0 or min(curves["b"].values()) <= 0:
        raise MeasurementError("a ring reads 0 on a plateau, so there is no curve to draw")
    return inputs, [curves["a"][x] for x in inputs], [curves["b"][x] for x in inputs]


def deviations(inputs, values):
    """Deviation of each point from the least-squares line, in percent of the line's span."""
    intercept, slope = fit_line(inputs, values)
    span = abs(slope) * (max(inputs) - min(inputs))
    return [100 * (y - (intercept + slope * x)) / span for x, y in zip(inputs, values)]


def axis(low, high, count=5):
    """Round tick values covering low to high, about count steps apart."""
    if not high > low:
        raise MeasurementError(f"nothing to scale from {low!r} to {high!r}")
    raw = (high - low) / count
    exponent = math.floor(math.log10(raw))
    fraction = raw / 10 ** exponent
    nice = next(base for base in (1, 2, 2.5, 5, 10) if fraction <= base)
    tick = nice * 10 ** exponent
    first = math.floor(low / tick + 1e-9) * tick
    last = math.ceil(high / tick - 1e-9) * tick
    return [round(first + index * tick, 12) for index in range(round((last - first) / tick) + 1)]


def panel(top, xs, series, ylabel, xlabel):
    """SVG elements of one panel: series is a list of (curve, label, values)."""
    ys = [y for _, _, values in series for y in values]
    yticks = axis(min(ys), max(ys))
    xticks = axis(min(xs), max(xs), 8)
    x0, x1 = xticks[0], xticks[-1]
    y0, y1 = yticks[0], yticks[-1]
    inner = WIDTH - LEFT - RIGHT

    def px(x):
        return LEFT + (x - x0) / (x1 - x0) * inner

    def py(y):
        return top + PANEL - (y - y0) / (y1 - y0) * PANEL

    parts = [f'<rect x="{LEFT}" y="{top}" width="{inner}" height="{PANEL}" fill="none" stroke="#444"/>']
    for x in xticks:
        parts.append(f'<line x1="{px(x):.1f}" y1="{top}" x2="{px(x):.1f}" y2="{top + PANEL}" stroke="#ddd"/>')
        parts.append(f'<text x="{px(x):.1f}" y="{top + PANEL + 16}" text-anchor="middle">{x:g}</text>')
    for y in yticks:
        parts.append(f'<line x1="{LEFT}" y1="{py(y):.1f}" x2="{LEFT + inner}" y2="{py(y):.1f}" stroke="#ddd"/>')
        parts.append(f'<text x="{LEFT - 6}" y="{py(y) + 4:.1f}" text-anchor="end">{y:g}</text>')
    parts.append(f'<text x="{LEFT + inner / 2}" y="{top + PANEL + 36}" text-anchor="middle">{xlabel}</text>')
    parts.append(f'<text x="18" y="{top + PANEL / 2}" text-anchor="middle" '
                 f'transform="rotate(-90 18 {top + PANEL / 2})">{ylabel}</text>')
    for row, (curve, name, values) in enumerate(series):
        colour = COLOURS[curve]
        points = " ".join(f"{px(x):.1f},{py(y):.1f}" for x, y in zip(xs, values))
        parts.append(f'<polyline points="{points}" fill="none" stroke="{colour}" stroke-width="1.5"/>')
        for x, y in zip(xs, values):
            parts.append(f'<circle cx="{px(x):.1f}" cy="{py(y):.1f}" r="2.2" fill="{colour}"/>')
        parts.append(f'<text x="{LEFT + 10}" y="{top + 16 + 16 * row}" fill="{colour}">{name}</text>')
    return parts


def picture(inputs, fa, fb, title):
    """Text of the SVG."""
    mv = [x * 1e3 for x in inputs]
    difference = [a - b for a, b in zip(fa, fb)]
    top = TOP
    parts = [f'<text x="{WIDTH / 2}" y="18" text-anchor="middle" font-weight="bold">{title}</text>']
    parts += panel(top, mv, [("A", "ring A", [f / 1e6 for f in fa]), ("B", "ring B", [f / 1e6 for f in fb])],
                   "frequency (MHz)", "input (mV)")
    second = top + PANEL + GAP
    series = []
    for curve, name, values in (("A", "ring A", fa), ("B", "ring B", fb), ("A-B", "fA - fB", difference)):
        label = f"{name}, nonlinearity {nonlinearity_pct(inputs, values):.3f}%"
        series.append((curve, label, deviations(inputs, values)))
    parts += panel(second, mv, series, "deviation from line (% of span)", "input (mV)")
    height = second + PANEL + 50
    body = "\n".join(parts)
    return (f'<svg xmlns="http://www.w3.org/2000/svg" width="{WIDTH}" height="{height}" '
            f'font-family="sans-serif" font-size="12">\n'
            f'<!-- Generated by doc/tuning_plot.py (make tuning-plot); edit the script, not this file. -->\n'
            f'<rect width="{WIDTH}" height="{height}" fill="white"/>\n{body}\n</svg>\n')


def main(argv):
    if len(argv) != 4:
        print("usage: tuning_plot.py POST.log PICTURE.svg TITLE", file=sys.stderr)
        return 2
    try:
        inputs, fa, fb = read_curves(argv[1])
        text = picture(inputs, fa, fb, argv[3])
    except MeasurementError as error:
        print(f"tuning_plot.py: error: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as stream:
        stream.write(text)
    print(f"tuning_plot.py: wrote {argv[2]} from {len(inputs)} plateaus of {argv[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
