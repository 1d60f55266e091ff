#!/usr/bin/env python3
"""Time-step agreement check"""

import argparse
import math
import re
import sys

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class CheckError(ValueError):
    pass


def read_figure(path, name):
    """Return the one value printed as 'name = value' in a log."""
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise CheckError(f"{path}: {error.strerror}") from error
    values = []
    for number, line in enumerate(lines, 1):
        match = FIGURE.match(line)
        if not match or match.group(1) != name:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise CheckError(f"{path}: line {number} does not parse: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise CheckError(f"{path}: line {number} is not a finite number")
        values.append(value)
    if len(values) != 1:
        raise CheckError(f"{path}: {len(values)} lines give {name}, exactly 1 is needed")
    return values[0]


def step_error_pct(coarse, fine):
    """Return |coarse - fine| / fine in percent; a ring that does not run fails."""
    for label, value in (("coarse", coarse), ("fine", fine)):
        if value <= 0:
            raise CheckError(f"the {label} run reads {value}, so its ring did not run")
    return abs(coarse - fine) / fine * 100


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare a frequency at two time steps.")
    parser.add_argument("coarse", help="log of the run at the normal step")
    parser.add_argument("fine", help="log of the run at half the step and a tighter reltol")
    parser.add_argument("--name", default="f_mhz", help="figure to compare")
    parser.add_argument("--limit-pct", type=float, default=0.01, help="largest allowed difference")
    arguments = parser.parse_args(argv)

    try:
        coarse = read_figure(arguments.coarse, arguments.name)
        fine = read_figure(arguments.fine, arguments.name)
        error = step_error_pct(coarse, fine)
    except CheckError as problem:
        print(f"step_check.py: error: {problem}", file=sys.stderr)
        return 1

    print(f"coarse {arguments.name} = {coarse:.9g}")
    print(f"fine {arguments.name} = {fine:.9g}")
    print(f"step_error_pct = {error:.6f}")
    if error > arguments.limit_pct:
        print(f"step check failed: the two steps differ by {error:.6f}%, more than {arguments.limit_pct}%")
        return 1
    print(f"step check passed: the two steps agree within {arguments.limit_pct}%")
    return 0


if __name__ == "__main__":
    sys.exit(main())
