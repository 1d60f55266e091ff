"""Transconductor headroom figures"""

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
from headroom import DEVICES, INPUTS, common_mode, figures, header, main, read_sweeps
from progress import ProgressCase

VDD = 3.3
VCM = common_mode(VDD)


def flat(cm):
    return 0.0


def grid(start=0.0, stop=3.0, step=0.01):
    return [start + index * step for index in range(round((stop - start) / step) + 1)]


def write_sweeps(folder, change=None, margin=None, points=None, names=None):
    """Write the three sweep files of benches/headroom.sp.

    change maps each differential input in mV to a function giving I0's
    change in percent at a common mode, and margin maps each device to a
    function giving its saturation margin. I0 is 1 uA at zero change, and
    the two diode currents differ by the input over 1 V, so their mean is I0.
    """
    change = change or {}
    margin = margin or {}
    for millivolts, name in INPUTS:
        with open(os.path.join(folder, name), "w") as stream:
            stream.write(" ".join(names or header()) + "\n")
            for cm in points or grid():
                i0 = 1e-6 * (1 + change.get(millivolts, flat)(cm) / 100)
                values = [cm, i0 * (1 + millivolts / 1000), i0 * (1 - millivolts / 1000)]
                for _, device in DEVICES:
                    values += [margin.get(device, lambda cm: 1.0)(cm) + 0.1, 0.1]
                stream.write(" ".join(f"{value:.9e}" for value in values) + "\n")
    return folder


def ramp(slope, start, side):
    """A change of slope percent per volt beyond start on the low or high side."""
    if side == "high":
        return lambda cm: slope * max(0.0, cm - start)
    return lambda cm: slope * max(0.0, start - cm)


def edit_line(path, number, edit):
    with open(path) as stream:
        lines = stream.read().splitlines()
    lines[number] = edit(lines[number])
    with open(path, "w") as stream:
        stream.write("\n".join(lines) + "\n")


class WindowTests(ProgressCase):
    def setUp(self):
        super().setUp()
        self.folder = tempfile.mkdtemp()

    def values(self, **options):
        values, notes = figures(read_sweeps(write_sweeps(self.folder, **options)), VCM)
        return dict(values), notes

    def test_flat_current_reads_zero_and_the_sweep_ends(self):
        self.report("flat I0: no change, window from 0 to 3 V with a note for each side")
        values, notes = self.values()
        self.assertAlmostEqual(values["vcm_v"], 1.35, places=9)
        self.assertAlmostEqual(values["cm_window_di0_pct"], 0.0, places=9)
        self.assertAlmostEqual(values["cm_window_low_v"], 0.0, places=9)
        self.assertAlmostEqual(values["cm_window_high_v"], 3.0, places=9)
        self.assertEqual(len(notes), 2)

    def test_hand_worked_change(self):
        self.report("I0 falls 2%/V above 1.45 V: 0.2% at 1.55 V, and the window ends at 1.95 V")
        values, _ = self.values(change={0: ramp(-2.0, 1.45, "high")})
        self.assertAlmostEqual(values["cm_window_di0_pct"], 0.2, places=6)
        self.assertAlmostEqual(values["cm_window_high_v"], 1.95, places=6)

    def test_largest_change_at_the_low_end(self):
        for first, second in ((-20, 20), (20, -20)):
            with self.subTest(first=first):
                self.report(f"{first:+d} mV rises 0.6% at 1.15 V, {second:+d} mV falls 0.3% at 1.55 V")
                values, _ = self.values(change={first: ramp(3.0, 1.35, "low"), second: ramp(-1.5, 1.35, "high")})
                self.assertAlmostEqual(values["cm_window_di0_pct"], 0.6, places=6)

    def test_largest_change_at_the_high_end(self):
        for first, second in ((-20, 20), (20, -20)):
            with self.subTest(first=first):
                self.report(f"{first:+d} mV rises 0.3% at 1.15 V, {second:+d} mV falls 0.6% at 1.55 V")
                values, _ = self.values(change={first: ramp(1.5, 1.35, "low"), second: ramp(-3.0, 1.35, "high")})
                self.assertAlmostEqual(values["cm_window_di0_pct"], 0.6, places=6)

    def test_change_outside_the_window_is_not_counted(self):
        values, _ = self.values(change={20: ramp(-50.0, 1.56, "high")})
        self.assertAlmostEqual(values["cm_window_di0_pct"], 0.0, places=9)

    def test_edge_just_past_one_percent(self):
        self.report("I0 falls 1.001% at 1.70 V: the high edge falls just below 1.70 V")
        step = {20: lambda cm: -1.001 if cm > 1.695 else 0.0}
        values, _ = self.values(change=step)
        self.assertAlmostEqual(values["cm_window_high_v"], 1.69 + 0.01 / 1.001, places=6)
        self.assertLess(values["cm_window_high_v"], 1.70)

    def test_edge_just_under_one_percent(self):
        self.report("I0 falls 0.999% at 1.70 V and 2% from 1.71 V: the high edge lies just above 1.70 V")
        step = {20: lambda cm: -2.0 if cm > 1.705 else (-0.999 if cm > 1.695 else 0.0)}
        values, _ = self.values(change=step)
        self.assertAlmostEqual(values["cm_window_high_v"], 1.70 + 0.01 * 0.001 / 1.001, places=6)
        self.assertGreater(values["cm_window_high_v"], 1.70)

    def test_edge_found_on_each_side(self):
        for low_input, high_input in ((-20, 20), (20, -20), (0, 0)):
            with self.subTest(low_input=low_input, high_input=high_input):
                self.report(f"{low_input:+d} mV rises 10%/V below 1.0 V, {high_input:+d} mV falls 10%/V above 1.7 V")
                if low_input == high_input:
                    change = {0: lambda cm: ramp(10.0, 1.0, "low")(cm) + ramp(-10.0, 1.7, "high")(cm)}
                else:
                    change = {low_input: ramp(10.0, 1.0, "low"), high_input: ramp(-10.0, 1.7, "high")}
                values, notes = self.values(change=change)
                self.assertAlmostEqual(values["cm_window_low_v"], 0.9, places=6)
                self.assertAlmostEqual(values["cm_window_high_v"], 1.8, places=6)
                self.assertEqual(notes, [])

    def test_edge_stops_at_the_first_excursion(self):
        self.report("I0 falls 2% at 1.60 V only: the high edge is 1.595 V, not the sweep's end")
        values, _ = self.values(change={0: lambda cm: -2.0 if abs(cm - 1.60) < 0.005 else 0.0})
        self.assertAlmostEqual(values["cm_window_high_v"], 1.595, places=6)

    def test_zero_current_at_the_common_mode_fails(self):
        with self.assertRaises(MeasurementError):
            self.values(change={0: lambda cm: -100.0})


class MarginTests(ProgressCase):
    def setUp(self):
        super().setUp()
        self.folder = tempfile.mkdtemp()

    def values(self, margin):
        values, _ = figures(read_sweeps(write_sweeps(self.folder, margin=margin)), VCM)
        return dict(values)

    def test_margins_and_range_from_hand_lines(self):
        self.report("tail margin 2.0 - cm, pair margin cm + 0.5: 0.65 V and 1.85 V at 1.35 V, saturated to 1.99 V")
        values = self.values({"xmta2": lambda cm: 2.0 - cm, "xmtb2": lambda cm: 2.0 - cm,
                              "xmina": lambda cm: cm + 0.5, "xminb": lambda cm: cm + 0.5})
        self.assertAlmostEqual(values["tail_margin_v"], 0.65, places=6)
        self.assertAlmostEqual(values["pair_margin_v"], 1.85, places=6)
        self.assertAlmostEqual(values["cm_low_v"], 0.0, places=6)
        self.assertAlmostEqual(values["cm_high_v"], 1.99, places=6)

    def test_smaller_tail_picked_in_both_orders(self):
        self.report("tail B below tail A, then tail A below tail B")
        first = self.values({"xmta2": lambda cm: 1.0, "xmtb2": lambda cm: 0.3})
        second = self.values({"xmta2": lambda cm: 0.3, "xmtb2": lambda cm: 1.0})
        self.assertAlmostEqual(first["tail_margin_v"], 0.3, places=6)
        self.assertAlmostEqual(second["tail_margin_v"], 0.3, places=6)

    def test_smaller_pair_picked_in_both_orders(self):
        first = self.values({"xmina": lambda cm: 0.7, "xminb": lambda cm: 0.2})
        second = self.values({"xmina": lambda cm: 0.2, "xminb": lambda cm: 0.7})
        self.assertAlmostEqual(first["pair_margin_v"], 0.2, places=6)
        self.assertAlmostEqual(second["pair_margin_v"], 0.2, places=6)

    def test_range_stops_just_past_a_crossing(self):
        self.report("pair margin cm - 0.455: out of saturation up to 0.45 V, in from 0.46 V")
        values = self.values({"xmina": lambda cm: cm - 0.455})
        self.assertAlmostEqual(values["cm_low_v"], 0.46, places=6)

    def test_device_out_of_saturation_at_the_common_mode_fails(self):
        with self.assertRaises(MeasurementError):
            self.values({"xmta2": lambda cm: 1.3 - cm})


class InputTests(ProgressCase):
    def setUp(self):
        super().setUp()
        self.folder = tempfile.mkdtemp()

    def run_main(self, *arguments):
        errors = io.StringIO()
        with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(errors):
            status = main([self.folder, "--vdd", str(VDD), *arguments])
        self.report(errors.getvalue().strip()[:160] or "no error printed")
        return status

    def test_good_sweep_prints_every_figure(self):
        write_sweeps(self.folder)
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            self.assertEqual(main([self.folder, "--vdd", str(VDD)]), 0)
        names = [line.split(" = ")[0] for line in output.getvalue().splitlines() if " = " in line]
        self.assertEqual(names, ["vcm_v", "cm_window_di0_pct", "cm_window_low_v", "cm_window_high_v",
                                 "tail_margin_v", "pair_margin_v", "cm_low_v", "cm_high_v"])

    def test_missing_file_fails(self):
        write_sweeps(self.folder)
        os.remove(os.path.join(self.folder, INPUTS[1][1]))
        self.assertEqual(self.run_main(), 1)

    def test_missing_column_fails(self):
        write_sweeps(self.folder, names=header()[:-1])
        self.assertEqual(self.run_main(), 1)

    def test_missing_value_fails(self):
        write_sweeps(self.folder)
        edit_line(os.path.join(self.folder, INPUTS[2][1]), 40, lambda line: " ".join(line.split()[:-1]))
        self.assertEqual(self.run_main(), 1)

    def test_value_that_is_not_a_number_fails(self):
        write_sweeps(self.folder)
        edit_line(os.path.join(self.folder, INPUTS[0][1]), 136, lambda line: line.replace(line.split()[1], "abc", 1))
        self.assertEqual(self.run_main(), 1)

    def test_nan_fails(self):
        write_sweeps(self.folder)
        edit_line(os.path.join(self.folder, INPUTS[0][1]), 136, lambda line: line.replace(line.split()[2], "nan", 1))
        self.assertEqual(self.run_main(), 1)

    def test_too_few_points_fails(self):
        write_sweeps(self.folder, points=[1.0, 2.0])
        self.assertEqual(self.run_main(), 1)

    def test_coarse_sweep_fails(self):
        self.report("0.1 V steps leave 4 points inside the window")
        write_sweeps(self.folder, points=grid(step=0.1))
        self.assertEqual(self.run_main(), 1)

    def test_sweep_short_of_the_high_end_fails(self):
        write_sweeps(self.folder, points=grid(stop=1.54))
        self.assertEqual(self.run_main(), 1)

    def test_sweep_short_of_the_low_end_fails(self):
        write_sweeps(self.folder, points=grid(start=1.16))
        self.assertEqual(self.run_main(), 1)

    def test_sweep_that_does_not_rise_fails(self):
        write_sweeps(self.folder, points=grid()[::-1])
        self.assertEqual(self.run_main(), 1)

    def test_sweeps_on_different_grids_fail(self):
        write_sweeps(self.folder)
        edit_line(os.path.join(self.folder, INPUTS[1][1]), 100, lambda line: line.replace(line.split()[0], "9.905e-01", 1))
        self.assertEqual(self.run_main(), 1)

    def test_missing_supply_fails(self):
        write_sweeps(self.folder)
        environment = dict(os.environ)
        os.environ.pop("SIGNOFF_VDD", None)
        try:
            with contextlib.redirect_stderr(io.StringIO()):
                self.assertEqual(main([self.folder]), 1)
        finally:
            os.environ.clear()
            os.environ.update(environment)


if __name__ == "__main__":
    unittest.main()
