"""Time-step check tests"""

import os
import subprocess
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "step_check")
sys.path.insert(0, os.path.join(ROOT, "benches"))
from step_check import CheckError, main, read_figure, step_error_pct


def case(name):
    return os.path.join(CASES, name)


class CompareTests(unittest.TestCase):
    def test_agreeing_runs_pass(self):
        print("step check: runs 0.002% apart pass", flush=True)
        self.assertEqual(main([case("coarse.txt"), case("fine.txt")]), 0)

    def test_just_within_the_limit_passes(self):
        # 7.0531 against 7.05243221 is 0.0095% apart
        self.assertEqual(main([case("coarse.txt"), case("fine_within.txt")]), 0)

    def test_just_past_the_limit_fails(self):
        # 7.0532 against 7.05243221 is 0.0109% apart
        self.assertEqual(main([case("coarse.txt"), case("fine_past.txt")]), 1)

    def test_either_order_gives_the_same_error(self):
        high = step_error_pct(7.0532, 7.05243221)
        low = step_error_pct(7.05243221, 7.0532)
        self.assertAlmostEqual(high, 0.010887, places=5)
        self.assertAlmostEqual(low, 0.010886, places=5)
        self.assertEqual(main([case("fine_past.txt"), case("coarse.txt")]), 1)

    def test_stopped_ring_fails(self):
        with self.assertRaises(CheckError):
            step_error_pct(0.0, 7.05)
        self.assertEqual(main([case("stopped.txt"), case("fine.txt")]), 1)
        self.assertEqual(main([case("coarse.txt"), case("stopped.txt")]), 1)


class InputTests(unittest.TestCase):
    def test_missing_file_fails(self):
        self.assertEqual(main([case("absent.txt"), case("fine.txt")]), 1)

    def test_garbled_value_fails(self):
        with self.assertRaises(CheckError):
            read_figure(case("garbled.txt"), "f_mhz")

    def test_missing_figure_fails(self):
        with self.assertRaises(CheckError):
            read_figure(case("missing_figure.txt"), "f_mhz")

    def test_figure_given_twice_fails(self):
        with self.assertRaises(CheckError):
            read_figure(case("twice.txt"), "f_mhz")


class ExtractedRingTests(unittest.TestCase):
    def test_extracted_ring_agrees_at_half_the_step(self):
        print("step check: simulating the extracted ring at two steps", flush=True)
        run = subprocess.run(["make", "-s", "step-check"], cwd=ROOT, capture_output=True, text=True)
        print(run.stdout[-2000:], flush=True)
        self.assertEqual(run.returncode, 0, run.stderr[-2000:])
        self.assertIn("step check passed: the two steps agree", run.stdout)


if __name__ == "__main__":
    unittest.main()
