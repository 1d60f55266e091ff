"""Power-up study tests"""

import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "studies" / "power_up" / "power_up.py"
sys.path.insert(0, str(ROOT / "studies" / "power_up"))
sys.path.insert(0, str(ROOT / "tests"))

import power_up
from progress import ProgressCase
import wrdata

# Made-up runs on a 2 ns grid, VDD ramping from 0 to 3.3 V over 1 us, so 90% comes at 0.9 us
STEP = 2e-9
END = 5e-6
SUPPLY = 3.3
RAMP = 1e-6
EVENT = 0.9e-6
PERIOD = 1 / 6e6
STAGE_KEYS = [(ring, index) for ring in ("A", "B") for index in range(1, 5)]

# Start of each stage after the event, ring B the later
STARTS = {key: 3.40e-6 + 0.02e-6 * number for number, key in enumerate(STAGE_KEYS)}

# A sine of 1 V peak-to-peak passes +FLOOR/2 a twelfth of a period after its rise through zero
QUALIFY = PERIOD / 12


def supply_ramp(t):
    return SUPPLY * min(t / RAMP, 1.0)


def made_up_run(starts=None, end=END, event_column=supply_ramp, event_name="v(vdd)"):
    """Return times and the columns of a power-up run.

    Each stage sits 10 mV below zero until half a period before its start
    after the event, then swings as a sine of 1 V peak-to-peak whose first
    rise through zero is its start. A start of None never swings.
    """
    starts = {**STARTS, **(starts or {})}
    count = int(round(end / STEP)) + 1
    times = [index * STEP for index in range(count)]
    columns = {name: [] for name in power_up.STAGE_VECTORS + (event_name,)}
    for t in times:
        for ring, stage in STAGE_KEYS:
            pname, nname = power_up.STAGES[ring][stage - 1]
            start = starts[(ring, stage)]
            if start is None or t < EVENT + start - PERIOD / 2:
                vd = -0.01
            else:
                vd = 0.5 * math.sin(2 * math.pi * (t - EVENT - start) / PERIOD)
            columns[pname].append(1.65 + vd / 2)
            columns[nname].append(1.65 - vd / 2)
        columns[event_name].append(event_column(t))
    return times, columns


def figures_of(event_name="v(vdd)", fraction=0.9, **options):
    times, columns = made_up_run(event_name=event_name, **options)
    values, notes = power_up.figures(times, columns, event_name, fraction)
    return dict(values), notes


class StartTests(ProgressCase):
    def test_event_at_90_percent_of_the_supply(self):
        values, notes = figures_of()
        self.report(f"t_event_us = {values['t_event_us']:.6f}")
        self.assertAlmostEqual(values["t_event_us"], 0.9, places=9)

    def test_event_at_half_the_reference_current(self):
        def reference(t):
            return 1e-6 * min(max((t - 1e-6) / 10e-9, 0.0), 1.0)

        values, _ = figures_of(event_name="i(viref)", fraction=0.5, event_column=reference)
        self.report(f"IREF rising from 1 us over 10 ns: t_event_us = {values['t_event_us']:.6f}")
        self.assertAlmostEqual(values["t_event_us"], 1.005, places=9)

    def test_later_ring_is_picked_when_b_is_later(self):
        values, notes = figures_of()
        self.report(f"t_start_a_us = {values['t_start_a_us']:.5f}, t_start_b_us = {values['t_start_b_us']:.5f}")
        self.assertAlmostEqual(values["t_start_a_us"], 3.46, delta=1e-4)
        self.assertAlmostEqual(values["t_start_b_us"], 3.54, delta=1e-4)
        self.assertAlmostEqual(values["t_start_us"], 3.54, delta=1e-4)
        self.assertIn("start: ring A stage 4 crosses last", notes)
        self.assertIn("start: ring B stage 4 crosses last", notes)

    def test_later_ring_is_picked_when_a_is_later(self):
        values, notes = figures_of(starts={("A", 2): 3.7e-6})
        self.report(f"ring A stage 2 at 3.7 us: t_start_a_us = {values['t_start_a_us']:.5f}, "
                    f"t_start_us = {values['t_start_us']:.5f}")
        self.assertAlmostEqual(values["t_start_a_us"], 3.7, delta=1e-4)
        self.assertAlmostEqual(values["t_start_b_us"], 3.54, delta=1e-4)
        self.assertAlmostEqual(values["t_start_us"], 3.7, delta=1e-4)
        self.assertIn("start: ring A stage 2 crosses last", notes)

    def test_start_just_inside_the_run(self):
        # Qualify at 4.98 us plus 13.9 ns, 3 samples before the end
        start = 4.08e-6
        self.assertLess(EVENT + start + QUALIFY, END - 2 * STEP)
        values, notes = figures_of(starts={("B", 3): start})
        self.report(f"ring B stage 3 at 4.08 us: t_start_b_us = {values['t_start_b_us']:.5f}")
        self.assertAlmostEqual(values["t_start_b_us"], 4.08, delta=1e-4)
        self.assertAlmostEqual(values["t_start_us"], 4.08, delta=1e-4)
        self.assertFalse([note for note in notes if "did not start" in note])

    def test_start_just_outside_the_run_reads_the_run_after_the_event(self):
        # Qualify at 4.99 us plus 13.9 ns, 2 samples after the end
        start = 4.09e-6
        self.assertGreater(EVENT + start + QUALIFY, END + STEP)
        values, notes = figures_of(starts={("B", 3): start})
        self.report(f"ring B stage 3 at 4.09 us: t_start_b_us = {values['t_start_b_us']:.5f}")
        self.assertAlmostEqual(values["t_start_b_us"], 4.1, places=6)
        self.assertAlmostEqual(values["t_start_us"], 4.1, places=6)
        self.assertAlmostEqual(values["t_start_a_us"], 3.46, delta=1e-4)
        self.assertIn("start: ring B did not start, stage 3 has no qualified crossing "
                      "in the 4.1 us after the event", notes)

    def test_ring_that_never_swings_did_not_start(self):
        values, notes = figures_of(starts={("A", 1): None, ("A", 4): None})
        self.report(f"ring A stages 1 and 4 still: t_start_a_us = {values['t_start_a_us']:.5f}")
        self.assertAlmostEqual(values["t_start_a_us"], 4.1, places=6)
        self.assertAlmostEqual(values["t_start_us"], 4.1, places=6)
        self.assertTrue(any("ring A did not start, stages 1, 4 have" in note for note in notes))

    def test_swing_before_the_event_is_noted(self):
        values, notes = figures_of(starts={("A", 1): -0.5e-6})
        early = [note for note in notes if "before the event" in note]
        self.report(early[0] if early else "no note")
        self.assertTrue(early)
        self.assertIn("ring A stage 1", early[0])

    def test_event_that_never_crosses_fails(self):
        times, columns = made_up_run(event_column=lambda t: SUPPLY)
        self.report("VDD at 3.3 V from the start")
        with self.assertRaises(power_up.MeasurementError):
            power_up.figures(times, columns, "v(vdd)", 0.9)


class FileTests(ProgressCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def write(self, times, columns, names=None):
        names = names or tuple(columns)
        path = Path(self.folder.name) / "vdd_ramp.txt"
        lines = wrdata.wrdata_lines(times, [columns[name] for name in names], ("time",) + tuple(names))
        path.write_text("\n".join(lines) + "\n")
        return path

    def run_post(self, path, event="v(vdd)", fraction="0.9", run_end=END):
        return subprocess.run([sys.executable, str(POST), str(path), "--event", event, "--fraction", fraction,
                               "--run-end", repr(run_end)], capture_output=True, text=True)

    def assert_fails(self, run):
        self.report(f"exit {run.returncode}: {run.stderr.strip()}")
        self.assertEqual(run.returncode, 1)
        self.assertEqual(len(run.stderr.strip().splitlines()), 1, run.stderr)
        self.assertTrue(run.stderr.startswith("power_up.py: error: "), run.stderr)
        self.assertNotIn("t_start_us", run.stdout)

    def test_file_gives_the_figures(self):
        run = self.run_post(self.write(*made_up_run()))
        self.report(run.stdout.splitlines()[-1] if run.stdout else run.stderr)
        self.assertEqual(run.returncode, 0, run.stderr)
        self.assertIn("t_event_us = 0.9\n", run.stdout)
        self.assertIn("t_start_a_us = 3.46", run.stdout)
        self.assertIn("t_start_us = 3.54", run.stdout)

    def test_event_that_never_crosses_fails(self):
        run = self.run_post(self.write(*made_up_run(event_column=lambda t: SUPPLY)))
        self.assert_fails(run)
        self.assertIn("never crosses", run.stderr)

    def test_missing_column_fails(self):
        times, columns = made_up_run()
        names = tuple(name for name in columns if name != "v(xdut.rb_s2n)")
        run = self.run_post(self.write(times, columns, names))
        self.assert_fails(run)
        self.assertIn("header names", run.stderr)
        self.assertIn("expected time v(xdut.ra_s1p)", run.stderr)

    def test_missing_event_column_fails(self):
        run = self.run_post(self.write(*made_up_run()), event="v(en)", fraction="0.5")
        self.assert_fails(run)
        self.assertIn("v(vdd), expected", run.stderr)
        self.assertIn("v(en)", run.stderr)

    def test_run_ending_before_the_deck_fails(self):
        run = self.run_post(self.write(*made_up_run()), run_end=END * 1.01)
        self.assert_fails(run)
        self.assertIn("before the transient's end", run.stderr)

    def test_garbled_line_fails(self):
        path = self.write(*made_up_run())
        lines = path.read_text().splitlines()
        lines[300] = lines[300].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
        run = self.run_post(path)
        self.assert_fails(run)
        self.assertIn("line 301 does not parse", run.stderr)

    def test_missing_file_fails(self):
        run = self.run_post(Path(self.folder.name) / "nothing.txt")
        self.assert_fails(run)
        self.assertIn("No such file or directory", run.stderr)


if __name__ == "__main__":
    unittest.main()
