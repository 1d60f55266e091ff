"""Transconductor headroom figures"""

import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tests"))

from frequency import MeasurementError
from headroom import DEVICES, column_name, figures, main, read_sweep
from progress import ProgressCase


def sweep_file(folder, rows, header=None):
    """Write a headroom sweep; each row is (cm, [(vds, vdsat) for each device])."""
    names = header or ["v-sweep"] + [column_name(device, parameter) for _, device in DEVICES for parameter in ("vds", "vdsat")]
    path = os.path.join(folder, "headroom.txt")
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        for cm, pairs in rows:
            stream.write(" ".join(f"{value:.6e}" for value in [cm] + [x for pair in pairs for x in pair]) + "\n")
    return path


def linear_rows(tail_a, tail_b, pair_a, pair_b):
    """Rows from 0 to 3 V whose margins are the given functions of the common mode."""
    rows = []
    for step in range(31):
        cm = step * 0.1
        rows.append((cm, [(margin(cm) + 0.1, 0.1) for margin in (tail_a, tail_b, pair_a, pair_b)]))
    return rows


class FigureTests(ProgressCase):
    def setUp(self):
        super().setUp()
        self.folder = tempfile.mkdtemp()

    def values(self, rows, centre=1.5):
        sweep, margins = read_sweep(sweep_file(self.folder, rows))
        return dict(figures(sweep, margins, centre))

    def test_margins_and_range_from_hand_lines(self):
        self.report("tail margin 2.0 - cm, pair margin cm + 0.5: 0.5 V and 1.0 V at 1.5 V, saturated to 2.0 V")
        values = self.values(linear_rows(lambda cm: 2.0 - cm, lambda cm: 2.0 - cm, lambda cm: cm + 0.5, lambda cm: cm + 0.5))
        self.assertAlmostEqual(values["tail_margin_v"], 0.5, places=6)
        self.assertAlmostEqual(values["pair_margin_v"], 2.0, places=6)
        self.assertAlmostEqual(values["cm_low_v"], 0.0, places=6)
        self.assertAlmostEqual(values["cm_high_v"], 1.9, places=6)

    def test_smaller_tail_picked_in_both_orders(self):
        self.report("tail B below tail A, then tail A below tail B")
        first = self.values(linear_rows(lambda cm: 1.0, lambda cm: 0.3, lambda cm: 2.0, lambda cm: 2.0))
        second = self.values(linear_rows(lambda cm: 0.3, lambda cm: 1.0, lambda cm: 2.0, lambda cm: 2.0))
        self.assertAlmostEqual(first["tail_margin_v"], 0.3, places=6)
        self.assertAlmostEqual(second["tail_margin_v"], 0.3, places=6)

    def test_smaller_pair_picked_in_both_orders(self):
        first = self.values(linear_rows(lambda cm: 1.0, lambda cm: 1.0, lambda cm: 0.7, lambda cm: 0.2))
        second = self.values(linear_rows(lambda cm: 1.0, lambda cm: 1.0, lambda cm: 0.2, lambda cm: 0.7))
        self.assertAlmostEqual(first["pair_margin_v"], 0.2, places=6)
        self.assertAlmostEqual(second["pair_margin_v"], 0.2, places=6)

    def test_range_stops_just_past_a_crossing(self):
        self.report("pair margin cm - 0.45: out of saturation up to 0.4 V, in from 0.5 V")
        values = self.values(linear_rows(lambda cm: 1.0, lambda cm: 1.0, lambda cm: cm - 0.45, lambda cm: 1.0))
        self.assertAlmostEqual(values["cm_low_v"], 0.5, places=6)

    def test_device_out_of_saturation_at_the_centre_fails(self):
        with self.assertRaises(MeasurementError):
            self.values(linear_rows(lambda cm: 1.4 - cm, lambda cm: 1.0, lambda cm: 1.0, lambda cm: 1.0))

    def test_centre_outside_the_sweep_fails(self):
        with self.assertRaises(MeasurementError):
            self.values(linear_rows(lambda cm: 1.0, lambda cm: 1.0, lambda cm: 1.0, lambda cm: 1.0), centre=3.5)


class InputTests(ProgressCase):
    def setUp(self):
        super().setUp()
        self.folder = tempfile.mkdtemp()

    def test_missing_file_fails(self):
        self.assertEqual(main([os.path.join(self.folder, "absent.txt"), "--vdd", "3.3"]), 1)

    def test_wrong_header_fails(self):
        path = sweep_file(self.folder, linear_rows(*[lambda cm: 1.0] * 4), header=["v-sweep", "v(other)"])
        self.assertEqual(main([path, "--vdd", "3.3"]), 1)

    def test_garbled_value_fails(self):
        path = sweep_file(self.folder, linear_rows(*[lambda cm: 1.0] * 4))
        with open(path) as stream:
            lines = stream.read().splitlines()
        lines[5] = lines[5].replace(lines[5].split()[3], "abc", 1)
        with open(path, "w") as stream:
            stream.write("\n".join(lines) + "\n")
        self.assertEqual(main([path, "--vdd", "3.3"]), 1)

    def test_missing_supply_fails(self):
        path = sweep_file(self.folder, linear_rows(*[lambda cm: 1.0] * 4))
        environment = dict(os.environ)
        os.environ.pop("SIGNOFF_VDD", None)
        try:
            self.assertEqual(main([path]), 1)
        finally:
            os.environ.clear()
            os.environ.update(environment)


if __name__ == "__main__":
    unittest.main()
