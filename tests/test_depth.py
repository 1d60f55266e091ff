"""Modulation depth figures"""

import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tests"))

from depth import COLUMNS, I0_DESIGN, figures, main, read_sweep
from frequency import MeasurementError
from progress import ProgressCase


def write_sweep(folder, rows, header=COLUMNS):
    path = os.path.join(folder, "depth.txt")
    with open(path, "w") as stream:
        stream.write(" ".join(header) + "\n")
        for row in rows:
            stream.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def linear_rows(i0, gm_a, gm_b):
    """Diode currents I0 + gm_a * vin and I0 - gm_b * vin, with vin twice the swept v(inp)."""
    rows = []
    for step in range(-10, 11):
        vinp = step * 1e-3
        vin = 2 * vinp
        rows.append((vinp, i0 + gm_a * vin, i0 - gm_b * vin))
    return rows


class DepthTests(ProgressCase):
    def setUp(self):
        super().setUp()
        self.folder = tempfile.mkdtemp()

    def values(self, rows):
        return dict(figures(read_sweep(write_sweep(self.folder, rows))))

    def test_hand_worked_depth(self):
        self.report("I0 1 uA, Gm 3 uS: 3 uS x 20 mV / 1 uA = 6% each way")
        values = self.values(linear_rows(1e-6, 3e-6, 3e-6))
        self.assertAlmostEqual(values["depth_a_pct"], 6.0, places=6)
        self.assertAlmostEqual(values["depth_b_pct"], 6.0, places=6)
        self.assertAlmostEqual(values["i0_ua"], 1.0, places=6)

    def test_unequal_sides_in_both_orders(self):
        first = self.values(linear_rows(1e-6, 3e-6, 2e-6))
        second = self.values(linear_rows(1e-6, 2e-6, 3e-6))
        self.assertAlmostEqual(first["depth_a_pct"], 6.0, places=6)
        self.assertAlmostEqual(first["depth_b_pct"], 4.0, places=6)
        self.assertAlmostEqual(second["depth_a_pct"], 4.0, places=6)
        self.assertAlmostEqual(second["depth_b_pct"], 6.0, places=6)

    def test_negative_currents_as_ngspice_prints_them(self):
        rows = [(v, -a, -b) for v, a, b in linear_rows(1e-6, 3e-6, 3e-6)]
        self.assertAlmostEqual(self.values(rows)["depth_a_pct"], 6.0, places=6)

    def test_sweep_over_the_wrong_range_fails(self):
        rows = [(v * 2, a, b) for v, a, b in linear_rows(1e-6, 3e-6, 3e-6)]
        with self.assertRaises(MeasurementError):
            self.values(rows)

    def test_quiescent_current_is_the_mean_of_both_diodes(self):
        self.report("0.78 and 0.82 uA at zero input: I0 0.80 uA")
        rows = [(v, a - 0.02e-6, b + 0.02e-6) for v, a, b in linear_rows(0.8e-6, 3e-6, 3e-6)]
        self.assertAlmostEqual(self.values(rows)["i0_ua"], 0.8, places=9)

    def test_zero_quiescent_current_fails(self):
        with self.assertRaises(MeasurementError):
            self.values(linear_rows(0.0, 0.0, 0.0))


class DesignTests(ProgressCase):
    def setUp(self):
        super().setUp()
        self.folder = tempfile.mkdtemp()

    def values(self, i0):
        return dict(figures(read_sweep(write_sweep(self.folder, linear_rows(i0, 2e-6, 2e-6)))))

    def test_design_value(self):
        self.report("1 uA x 2/5 x 2 = 0.8 uA")
        self.assertAlmostEqual(I0_DESIGN, 0.8e-6, delta=1e-15)

    def test_design_current_reads_no_error(self):
        values = self.values(0.8e-6)
        self.assertAlmostEqual(values["i0_error_pct"], 0.0, places=9)
        self.assertEqual(values["i0_in_band"], 1)

    def test_error_within_three_percent_passes(self):
        for share in (1.0299, 0.9701):
            with self.subTest(share=share):
                values = self.values(0.8e-6 * share)
                self.report(f"I0 {0.8 * share:.5f} uA: {values['i0_error_pct']:+.3f}%, in band {values['i0_in_band']}")
                self.assertAlmostEqual(values["i0_error_pct"], 100 * (share - 1), places=6)
                self.assertEqual(values["i0_in_band"], 1)

    def test_error_just_past_three_percent_fails(self):
        for share in (1.0301, 0.9699):
            with self.subTest(share=share):
                values = self.values(0.8e-6 * share)
                self.report(f"I0 {0.8 * share:.5f} uA: {values['i0_error_pct']:+.3f}%, in band {values['i0_in_band']}")
                self.assertAlmostEqual(values["i0_error_pct"], 100 * (share - 1), places=6)
                self.assertEqual(values["i0_in_band"], 0)

    def test_one_microampere_fails(self):
        self.report("1 uA against 0.8 uA: +25%")
        values = self.values(1e-6)
        self.assertAlmostEqual(values["i0_error_pct"], 25.0, places=6)
        self.assertEqual(values["i0_in_band"], 0)


class InputTests(ProgressCase):
    def setUp(self):
        super().setUp()
        self.folder = tempfile.mkdtemp()

    def test_missing_file_fails(self):
        self.assertEqual(main([os.path.join(self.folder, "absent.txt")]), 1)

    def test_wrong_header_fails(self):
        self.assertEqual(main([write_sweep(self.folder, linear_rows(1e-6, 3e-6, 3e-6), header=("v-sweep", "i(x)"))]), 1)

    def test_garbled_line_fails(self):
        path = write_sweep(self.folder, linear_rows(1e-6, 3e-6, 3e-6))
        with open(path, "a") as stream:
            stream.write("0.011 abc 1e-6\n")
        self.assertEqual(main([path]), 1)

    def test_short_sweep_fails(self):
        self.assertEqual(main([write_sweep(self.folder, linear_rows(1e-6, 3e-6, 3e-6)[:2])]), 1)


if __name__ == "__main__":
    unittest.main()
