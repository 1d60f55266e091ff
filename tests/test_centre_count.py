"""Centre and tuning counts against a long run and at half the step"""

import os
import subprocess
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tests"))

from progress import ProgressCase
from step_check import read_figure, step_error_pct

OUT = os.path.join(ROOT, "build", "signoff", "count")

# Largest difference of the short count from the long run, and of the two steps
LONG_RUN_LIMIT_PCT = 0.05
STEP_LIMIT_PCT = 0.01


def simulate(bench, corner):
    """Run one bench of the extracted channel through signoff and return its post log."""
    out = os.path.join(OUT, f"{bench}.{corner}")
    run = subprocess.run(["signoff", "sim", "signoff/channel.toml", bench, "--corner", corner,
                          "--samples", "0", "-j", "1", "--out", out],
                         cwd=ROOT, capture_output=True, text=True)
    if run.returncode != 0:
        raise AssertionError(f"signoff sim {bench} at {corner} failed: {run.stdout[-1500:]} {run.stderr[-1500:]}")
    return os.path.join(out, "spec", bench, corner, "post.log")


def circuit(path):
    """Return a deck's lines without its title, option, tran and wrdata lines."""
    with open(os.path.join(ROOT, "benches", path)) as stream:
        lines = stream.read().splitlines()
    return [line for line in lines[1:] if not line.startswith(("tran ", "option ", "wrdata "))]


class DeckTests(ProgressCase):
    def test_long_deck_holds_the_centre_circuit(self):
        self.report("centre_long.sp against centre.sp")
        self.assertEqual(circuit("centre_long.sp"), circuit("centre.sp"))

    def test_fine_deck_holds_the_tuning_point_circuit(self):
        self.report("tuning_point_fine.sp against tuning_point.sp")
        self.assertEqual(circuit("tuning_point_fine.sp"), circuit("tuning_point.sp"))


def listed_misses():
    """Return the own test cases that signoff/pending lists as misses."""
    misses = set()
    with open(os.path.join(ROOT, "signoff", "pending")) as stream:
        for line in stream:
            key = line.split(maxsplit=1)[0] if line.strip() else ""
            if key.startswith("strand:misses:"):
                misses.add(key[len("strand:misses:"):])
    return misses


class CountTests(ProgressCase):
    def compare(self, short_log, reference_log, limit, miss, names=("fa_mhz", "fb_mhz")):
        """Hold both rings' short readings against the reference.

        A case that misses its limit passes only while signoff/pending lists
        it under strand:misses, and a listed case that meets its limit fails,
        so that the list stays true.
        """
        errors = []
        for name in names:
            short = read_figure(short_log, name)
            reference = read_figure(reference_log, name)
            error = step_error_pct(short, reference)
            self.report(f"{name}: {short:.6f} against {reference:.6f} MHz, {error:.4f}% apart (limit {limit}%)")
            errors.append(error)
        listed = miss in listed_misses()
        if max(errors) > limit:
            self.report(f"{miss}: misses its limit, {'listed' if listed else 'not listed'} in signoff/pending")
            self.assertTrue(listed, f"{miss} misses {limit}% and is not listed as strand:misses:{miss}")
        else:
            self.assertFalse(listed, f"{miss} meets {limit}% but is still listed as a miss")

    def test_short_count_agrees_with_a_long_run_at_ff_hot(self):
        self.report("extracted channel at ff_hot, the bench's count and a 6 us run")
        short = simulate("centre", "ff_hot")
        long_run = simulate("centre_long", "ff_hot")
        self.compare(short, long_run, LONG_RUN_LIMIT_PCT, "centre_count_long_run")

    def test_tuning_point_agrees_at_half_the_step(self):
        self.report("extracted channel at tt, +20 mV, the bench's step and half the step with reltol 1e-5")
        coarse = simulate("tuning_point", "tt")
        fine = simulate("tuning_point_fine", "tt")
        for count in ("tuning_count", "centre_count"):
            with self.subTest(count=count):
                self.compare(coarse, fine, STEP_LIMIT_PCT, f"{count}_step", (f"{count}_fa_mhz", f"{count}_fb_mhz"))


if __name__ == "__main__":
    unittest.main()
