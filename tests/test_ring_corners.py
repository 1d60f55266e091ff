"""Extracted ring at the corners"""

import os
import re
import subprocess
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIGURE = re.compile(r"(\w+)=([-+0-9.eE]+)")
STAGE_VIEWS = ("build/mag/stage.mag", "build/netlist/stage.spice")


def ring_figures(corner):
    """Run the four-stage ring bench at a corner and return its figures."""
    run = subprocess.run(
        ["signoff", "sim", "signoff/channel.toml", "ring4", "--corner", corner],
        cwd=ROOT, capture_output=True, text=True)
    if run.returncode != 0:
        raise AssertionError(f"signoff sim failed at {corner}: {run.stdout[-1500:]} {run.stderr[-1500:]}")
    lines = [line for line in run.stdout.splitlines() if line.startswith(f"ring4 {corner}:")]
    if len(lines) != 1:
        raise AssertionError(f"no figure line for ring4 at {corner}: {run.stdout[-1500:]}")
    return {name: float(value) for name, value in FIGURE.findall(lines[0])}


# The step check runs the same bench at tt and fails when the ring does not run
class ExtractedRingCornerTests(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        # Build only the stage's views, which the four-stage ring bench reads
        print(f"ring corners: make {' '.join(STAGE_VIEWS)}", flush=True)
        build = subprocess.run(["make", "-s", *STAGE_VIEWS], cwd=ROOT, capture_output=True, text=True)
        if build.returncode != 0:
            raise AssertionError(f"make failed: {build.stdout[-1500:]} {build.stderr[-1500:]}")

    def check_corner(self, corner):
        print(f"ring corners: simulating the extracted ring at {corner}", flush=True)
        figures = ring_figures(corner)
        print(f"ring corners: {corner} {figures}", flush=True)
        for name in ("f_mhz", "f_swing_v", "f_stage1_mhz"):
            self.assertIn(name, figures)
        self.assertGreater(figures["f_mhz"], 0, f"the ring does not oscillate at {corner}")
        self.assertEqual(figures["f_mhz"], figures["f_stage1_mhz"])

    def test_ss_cold(self):
        self.check_corner("ss_cold")

    def test_ff_hot(self):
        self.check_corner("ff_hot")


if __name__ == "__main__":
    unittest.main()
