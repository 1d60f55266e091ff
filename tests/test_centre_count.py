"""Centre bench count against a long run and at half the step"""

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
    """Return a deck's lines without its title, option and tran lines."""
    with open(os.path.join(ROOT, "benches", path)) as stream:
        lines = stream.read().splitlines()
    return [line for line in lines[1:] if not line.startswith(("tran ", "option "))]


class DeckTests(ProgressCase):
    def test_long_and_fine_decks_hold_the_centre_circuit(self):
        for deck in ("centre_long.sp", "centre_fine.sp"):
            self.report(f"{deck} against centre.sp")
            self.assertEqual(circuit(deck), circuit("centre.sp"))


class CountTests(ProgressCase):
    def compare(self, short_log, reference_log, limit):
        for name in ("fa_mhz", "fb_mhz"):
            short = read_figure(short_log, name)
            reference = read_figure(reference_log, name)
            error = step_error_pct(short, reference)
            self.report(f"{name}: {short:.6f} against {reference:.6f} MHz, {error:.4f}% apart (limit {limit}%)")
            self.assertLessEqual(error, limit)

    def test_short_count_agrees_with_a_long_run_at_ff_hot(self):
        self.report("extracted channel at ff_hot, the bench's count and a 10 us run")
        short = simulate("centre", "ff_hot")
        long_run = simulate("centre_long", "ff_hot")
        self.compare(short, long_run, LONG_RUN_LIMIT_PCT)

    def test_short_count_agrees_at_half_the_step(self):
        self.report("extracted channel at tt, the bench's step and half the step with reltol 1e-5")
        coarse = simulate("centre", "tt")
        fine = simulate("centre_fine", "tt")
        self.compare(coarse, fine, STEP_LIMIT_PCT)


if __name__ == "__main__":
    unittest.main()
