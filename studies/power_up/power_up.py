#!/usr/bin/env python3
"""Power-up start figures"""

import argparse
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from channel_post import FLOOR, print_figures
from frequency import MeasurementError, qualified_crossings
from ring_bench import start_time
from startup import STAGES

# Stage vectors of both rings, as every power-up deck writes them
STAGE_VECTORS = tuple(name for ring in ("A", "B") for pair in STAGES[ring] for name in pair)


# The event

def event_time(times, values, fraction, name):
    """Return the time at which values first reach fraction of their final value, and the next sample.

    Only a crossing towards the final value counts, so a column that starts
    at or beyond the level has no event.
    """
    final = values[-1]
    level = fraction * final

    # Find the first step from short of the level to it or past it
    for index in range(1, len(values)):
        before = (values[index - 1] - level) * (final - level)
        after = (values[index] - level) * (final - level)
        if before < 0 <= after:
            share = (level - values[index - 1]) / (values[index] - values[index - 1])
            return times[index - 1] + share * (times[index] - times[index - 1]), index
    raise MeasurementError(f"{name} never crosses {fraction:g} of its final value of {final:.4g}")


# Figures

def figures(times, columns, event_name, fraction):
    """Return the figures as (name, value) pairs and the notes."""
    event, event_index = event_time(times, columns[event_name], fraction, event_name)
    after_event_us = (times[-1] - event) * 1e6
    values = [("t_event_us", event * 1e6)]
    notes = [f"event: {event_name} reaches {fraction:g} of its final value at {event * 1e6:.4f} us, "
             f"{after_event_us:.4g} us before the end of the run"]

    # First qualified crossing of each stage after the event
    ring_starts = {}
    for ring in ("A", "B"):
        starts = []
        for index, (pname, nname) in enumerate(STAGES[ring], 1):
            vd = [high - low for high, low in zip(columns[pname], columns[nname])]

            # Flag a stage that swings before the event, which the start after it hides
            early, _ = qualified_crossings(times[:event_index], vd[:event_index], FLOOR, 1)
            if early:
                notes.append(f"start: ring {ring} stage {index} crosses at {early[0][0] * 1e6:.4f} us, "
                             f"before the event")

            start = start_time(times, vd, event, event_index)
            starts.append((start, index))

        # Read a ring with a stage that never crosses as the whole run after the event
        missing = [index for start, index in starts if start is None]
        if missing:
            stages = (f"stage {missing[0]} has" if len(missing) == 1
                      else f"stages {', '.join(str(index) for index in missing)} have")
            notes.append(f"start: ring {ring} did not start, {stages} no qualified crossing "
                         f"in the {after_event_us:.4g} us after the event")
            ring_starts[ring] = after_event_us
        else:
            start, index = max(starts)
            notes.append(f"start: ring {ring} stage {index} crosses last")
            ring_starts[ring] = start * 1e6
        values.append((f"t_start_{ring.lower()}_us", ring_starts[ring]))

    values.append(("t_start_us", max(ring_starts.values())))
    return values, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description="Start of both rings after a power-up event, from a wrdata file.")
    parser.add_argument("file", help="wrdata file of a power-up deck")
    parser.add_argument("--event", required=True, help="column that marks the event, such as v(vdd)")
    parser.add_argument("--fraction", type=float, required=True,
                        help="fraction of the event column's final value at which the event happens")
    parser.add_argument("--run-end", type=float, required=True, help="end of the deck's transient in seconds")
    arguments = parser.parse_args(argv)
    if not 0 < arguments.fraction < 1:
        parser.error(f"--fraction must lie between 0 and 1, not {arguments.fraction:g}")

    def deck_figures(times, columns):
        return figures(times, columns, arguments.event, arguments.fraction)

    return print_figures("power_up.py", arguments.file, STAGE_VECTORS + (arguments.event,), arguments.run_end,
                         deck_figures)

if __name__ == "__main__":
    sys.exit(main())
