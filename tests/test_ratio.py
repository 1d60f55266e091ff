"""Tail-to-replica current ratio"""

import contextlib
import io
import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tests"))

from frequency import MeasurementError
from progress import ProgressCase
from ratio import BAND, figures, header, main, read_currents

CASES = os.path.join(ROOT, "tests", "cases", "ratio")
REPLICA = 0.76e-6


def write_ratios(folder, ratio_a, ratio_b):
    """Write a one-point sweep whose rings carry the given tail-to-replica ratios."""
    values = [1e-6]
    for ratio in (ratio_a, ratio_b):
        values += [ratio * REPLICA, ratio * REPLICA] + [REPLICA] * 4
    path = os.path.join(folder, "ratio.txt")
    with open(path, "w") as stream:
        stream.write(" ".join(header()) + "\n")
        stream.write(" ".join(f"{value:.12e}" for value in values) + "\n")
    return path


class BandTests(ProgressCase):
    def setUp(self):
        super().setUp()
        self.folder = tempfile.mkdtemp()

    def values(self, ratio_a, ratio_b):
        return dict(figures(read_currents(write_ratios(self.folder, ratio_a, ratio_b))))

    def test_hand_worked_ratio(self):
        self.report("1.5457 uA over 0.76503 uA: 2.0205")
        values = dict(figures(read_currents(os.path.join(CASES, "nominal.txt"))))
        self.assertAlmostEqual(values["tail_replica_ratio_a"], 1.5457 / 0.76503, places=9)
        self.assertAlmostEqual(values["tail_replica_ratio"], 1.5457 / 0.76503, places=9)
        self.assertEqual(values["ratio_in_band"], 1)

    def test_just_inside_each_end_passes(self):
        for ratio in (BAND[0] + 1e-4, BAND[1] - 1e-4):
            with self.subTest(ratio=ratio):
                values = self.values(ratio, 2.08)
                self.report(f"ring A at {ratio:.4f}: in band {values['ratio_in_band']}")
                self.assertAlmostEqual(values["tail_replica_ratio"], ratio, places=9)
                self.assertEqual(values["ratio_in_band"], 1)

    def test_just_outside_each_end_fails(self):
        for ratio in (BAND[0] - 1e-4, BAND[1] + 1e-4):
            with self.subTest(ratio=ratio):
                values = self.values(2.08, ratio)
                self.report(f"ring B at {ratio:.4f}: in band {values['ratio_in_band']}")
                self.assertAlmostEqual(values["tail_replica_ratio"], ratio, places=9)
                self.assertEqual(values["ratio_in_band"], 0)

    def test_worse_ring_picked_in_both_orders(self):
        for ratio_a, ratio_b, worse in ((2.05, 2.13, 2.13), (2.13, 2.05, 2.13),
                                        (2.00, 2.15, 2.00), (2.15, 2.00, 2.00), (2.03, 2.16, 2.16)):
            with self.subTest(ratio_a=ratio_a, ratio_b=ratio_b):
                values = self.values(ratio_a, ratio_b)
                self.report(f"A {ratio_a}, B {ratio_b}: worse {values['tail_replica_ratio']:.4f}")
                self.assertAlmostEqual(values["tail_replica_ratio_a"], ratio_a, places=9)
                self.assertAlmostEqual(values["tail_replica_ratio_b"], ratio_b, places=9)
                self.assertAlmostEqual(values["tail_replica_ratio"], worse, places=9)

    def test_one_ring_outside_fails_in_both_orders(self):
        self.assertEqual(self.values(2.08, 2.15)["ratio_in_band"], 0)
        self.assertEqual(self.values(2.15, 2.08)["ratio_in_band"], 0)


class InputTests(ProgressCase):
    def run_case(self, name):
        errors = io.StringIO()
        with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(errors):
            status = main([os.path.join(CASES, name)])
        self.report(errors.getvalue().strip()[:160] or "no error printed")
        return status

    def test_nominal_case_prints_every_figure(self):
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            self.assertEqual(main([os.path.join(CASES, "nominal.txt")]), 0)
        names = [line.split(" = ")[0] for line in output.getvalue().splitlines()]
        self.assertEqual(names, ["tail_replica_ratio_a", "tail_replica_ratio_b", "tail_replica_ratio", "ratio_in_band"])

    def test_missing_file_fails(self):
        self.assertEqual(self.run_case("absent.txt"), 1)

    def test_missing_column_fails(self):
        self.assertEqual(self.run_case("missing_column.txt"), 1)

    def test_value_that_is_not_a_number_fails(self):
        self.assertEqual(self.run_case("not_a_number.txt"), 1)

    def test_two_points_fail(self):
        self.assertEqual(self.run_case("two_points.txt"), 1)

    def test_no_point_fails(self):
        self.assertEqual(self.run_case("no_point.txt"), 1)

    def test_switch_reading_half_the_tail_fails(self):
        self.assertEqual(self.run_case("switch_disagrees.txt"), 1)

    def test_replica_devices_that_disagree_fail(self):
        self.assertEqual(self.run_case("replica_disagrees.txt"), 1)

    def test_ring_without_current_fails(self):
        with self.assertRaises(MeasurementError):
            figures(read_currents(os.path.join(CASES, "zero_current.txt")))


if __name__ == "__main__":
    unittest.main()
