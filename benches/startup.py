#!/usr/bin/env python3
"""Start-up bench figures"""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from channel_post import FLOOR, default_path, print_figures, time_mean
from frequency import MeasurementError
from ring_bench import NEVER_US, enable_edge, held_low, start_time

# Stage outputs of both rings, P then N, stage 4 being the ring's output
STAGES = {
    "A": (("v(xdut.ra_s1p)", "v(xdut.ra_s1n)"), ("v(xdut.ra_s2p)", "v(xdut.ra_s2n)"),
          ("v(xdut.ra_s3p)", "v(xdut.ra_s3n)"), ("v(outa_p)", "v(outa_n)")),
    "B": (("v(xdut.rb_s1p)", "v(xdut.rb_s1n)"), ("v(xdut.rb_s2p)", "v(xdut.rb_s2n)"),
          ("v(xdut.rb_s3p)", "v(xdut.rb_s3n)"), ("v(outb_p)", "v(outb_n)")),
}

# Vectors of benches/startup.sp after the time
VECTORS = tuple(name for ring in ("A", "B") for pair in STAGES[ring] for name in pair) + ("v(en)", "i(vdd)")

# End of the deck's transient
RUN_END = 4.3e-6


def figures(times, columns):
    """Return the bench's figures as (name, value) pairs and its notes."""
    rise, rise_index, before = enable_edge(times, columns["v(en)"])
    after_en_us = (times[-1] - rise) * 1e6
    if after_en_us < NEVER_US:
        raise MeasurementError(f"the run holds {after_en_us:.4g} us after EN rises, "
                               f"at least {NEVER_US:g} us are needed")
    if before == 0:
        raise MeasurementError("EN starts to rise at the first sample, so the disabled state is not in the run")
    values = [("after_en_us", after_en_us)]
    notes = []

    # Supply current of the settled disabled state, from the operating point until EN rises
    values.append(("idd_disabled_ua", -time_mean(times, columns["i(vdd)"], times[0], times[before]) * 1e6))

    # Each stage's outputs just before EN rises, and its start
    disabled_ok = 1
    starts = {}
    for ring in ("A", "B"):
        for index, (pname, nname) in enumerate(STAGES[ring], 1):
            vd = [high - low for high, low in zip(columns[pname], columns[nname])]
            pre = vd[before]
            values.append((f"p_{ring.lower()}{index}_pre_v", columns[pname][before]))
            values.append((f"n_{ring.lower()}{index}_pre_v", columns[nname][before]))
            values.append((f"d_{ring.lower()}{index}_pre_v", pre))
            if not held_low(pre):
                disabled_ok = 0
                notes.append(f"disabled: ring {ring} stage {index} holds {pre:.6g} V before EN, "
                             f"below the {FLOOR} V floor, so its N output is not held low")
            start = start_time(times, vd, rise, rise_index)
            if start is None:
                notes.append(f"start: ring {ring} stage {index} has no qualified crossing "
                             f"in the {after_en_us:.4g} us after EN")
                start = after_en_us * 1e-6
            starts[(ring, index)] = start * 1e6
            values.append((f"t_start_{ring.lower()}{index}_us", start * 1e6))
    values.append(("disabled_ok", disabled_ok))
    for ring in ("A", "B"):
        values.append((f"t_start_{ring.lower()}_us", max(starts[(ring, index)] for index in range(1, 5))))

    # The row: every stage of both rings, from a disabled state with every N output low
    slowest = max(starts, key=starts.get)
    if disabled_ok:
        notes.append(f"t_start: ring {slowest[0]} stage {slowest[1]} crosses last")
        values.append(("t_start_us", starts[slowest]))
    else:
        notes.append(f"t_start: the disabled state is not the designed one, so the start reads "
                     f"the {after_en_us:.4g} us simulated after EN")
        values.append(("t_start_us", after_en_us))
    return values, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the start-up bench from its wrdata file.")
    parser.add_argument("file", nargs="?", default=default_path("startup.txt"),
                        help="wrdata file of benches/startup.sp (default: startup.txt in $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    return print_figures("startup.py", arguments.file, VECTORS, RUN_END, figures)


if __name__ == "__main__":
    sys.exit(main())
