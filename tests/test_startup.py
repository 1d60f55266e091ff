"""Start-up bench tests"""

import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "startup.py"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import startup
from frequency import MeasurementError
from progress import ProgressCase
import wrdata

# Made-up runs on a 2 ns grid, EN rising over one step from 0.2 us
STEP = 2e-9
EN_TIME = 0.2e-6
RISE = EN_TIME + STEP / 2
END = startup.RUN_END
PERIOD = 1 / 6e6
SUPPLY = 3.3
FLOOR = startup.FLOOR
STAGE_KEYS = [(ring, index) for ring in ("A", "B") for index in range(1, 5)]

# Differential voltage of each stage while EN is low, and its start after EN
PRE = 2.5
STARTS = {key: 0.40e-6 + 0.02e-6 * number for number, key in enumerate(STAGE_KEYS)}


def made_up_run(starts=None, pre=None, swings=None, end=END):
    """Return times and the columns of a start-up run.

    Each stage holds pre (default PRE) while EN is low and sits 10 mV below
    zero after EN rises. Where its start is not None it then swings as a sine
    of 1 V peak-to-peak (or its swings entry), whose first rise through zero
    after a full negative half cycle is its start after EN crosses half its step.
    """
    starts = {**STARTS, **(starts or {})}
    pre = {**{key: PRE for key in STAGE_KEYS}, **(pre or {})}
    swings = {**{key: 1.0 for key in STAGE_KEYS}, **(swings or {})}
    count = int(round(end / STEP)) + 1
    low = int(round(EN_TIME / STEP))
    times = [index * STEP for index in range(count)]
    columns = {name: [] for name in startup.VECTORS}
    for index, t in enumerate(times):
        for key in STAGE_KEYS:
            ring, stage = key
            pname, nname = startup.STAGES[ring][stage - 1]
            start = starts[key]
            if index <= low:
                vd = pre[key]
            elif start is None or t < RISE + start - PERIOD / 2:
                vd = -0.01
            else:
                vd = swings[key] / 2 * math.sin(2 * math.pi * (t - RISE - start) / PERIOD)
            columns[pname].append(1.65 + vd / 2)
            columns[nname].append(1.65 - vd / 2)
        columns["v(en)"].append(0.0 if index <= low else SUPPLY)
    return times, columns


def figures_of(**options):
    times, columns = made_up_run(**options)
    values, notes = startup.figures(times, columns)
    return dict(values), notes


class StartTests(ProgressCase):
    def test_every_stage_starts(self):
        values, notes = figures_of()
        self.report(f"t_start_us = {values['t_start_us']:.5f}, disabled_ok = {values['disabled_ok']}")
        for ring, index in STAGE_KEYS:
            self.assertAlmostEqual(values[f"t_start_{ring.lower()}{index}_us"], STARTS[(ring, index)] * 1e6, delta=1e-4)
            self.assertAlmostEqual(values[f"d_{ring.lower()}{index}_pre_v"], PRE, places=9)
        self.assertEqual(values["disabled_ok"], 1)
        self.assertAlmostEqual(values["t_start_us"], STARTS[("B", 4)] * 1e6, delta=1e-4)
        self.assertIn("t_start: ring B stage 4 crosses last", notes)

    def test_slowest_stage_first_is_picked(self):
        values, notes = figures_of(starts={("A", 1): 1.5e-6})
        self.report(f"ring A stage 1 at 1.5 us: t_start_us = {values['t_start_us']:.5f}")
        self.assertAlmostEqual(values["t_start_us"], 1.5, delta=1e-4)
        self.assertAlmostEqual(values["t_start_a_us"], 1.5, delta=1e-4)
        self.assertAlmostEqual(values["t_start_b_us"], STARTS[("B", 4)] * 1e6, delta=1e-4)
        self.assertIn("t_start: ring A stage 1 crosses last", notes)

    def test_slowest_stage_last_is_picked(self):
        values, notes = figures_of(starts={("B", 4): 1.7e-6, ("A", 1): 1.5e-6})
        self.report(f"ring B stage 4 at 1.7 us: t_start_us = {values['t_start_us']:.5f}")
        self.assertAlmostEqual(values["t_start_us"], 1.7, delta=1e-4)
        self.assertIn("t_start: ring B stage 4 crosses last", notes)

    def test_starts_either_side_of_the_row(self):
        for start, above in ((1.99e-6, False), (2.01e-6, True)):
            values, _ = figures_of(starts={("A", 3): start})
            self.report(f"ring A stage 3 at {start * 1e6:.2f} us: t_start_us = {values['t_start_us']:.5f}")
            self.assertEqual(values["t_start_us"] > 2.0, above)

    def test_stage_that_never_crosses_reads_the_run_after_en(self):
        values, notes = figures_of(starts={("A", 2): None})
        after = (END - RISE) * 1e6
        self.report(f"ring A stage 2 stopped: t_start_us = {values['t_start_us']:.5f}")
        self.assertAlmostEqual(values["t_start_us"], after, places=6)
        self.assertGreaterEqual(values["t_start_us"], 4.0)
        self.assertTrue(any("ring A stage 2 has no qualified crossing" in note for note in notes))

    def test_swing_either_side_of_the_floor(self):
        for swing, starts in ((FLOOR * 0.98, False), (FLOOR * 1.02, True)):
            values, _ = figures_of(swings={("B", 1): swing})
            self.report(f"ring B stage 1 at {swing:.3f} V peak-to-peak: t_start_b1_us = {values['t_start_b1_us']:.5f}")
            self.assertEqual(values["t_start_b1_us"] < 4.0, starts)

    def test_stage_not_held_low_fails_the_start(self):
        for pre in (0.0, FLOOR * 0.98, -PRE):
            values, notes = figures_of(pre={("B", 3): pre})
            self.report(f"ring B stage 3 holds {pre:+.3f} V: disabled_ok = {values['disabled_ok']}, "
                        f"t_start_us = {values['t_start_us']:.4f}")
            self.assertEqual(values["disabled_ok"], 0)
            self.assertGreaterEqual(values["t_start_us"], 4.0)
            self.assertTrue(any("ring B stage 3 holds" in note for note in notes))

    def test_stage_just_over_the_floor_is_held_low(self):
        values, _ = figures_of(pre={("A", 4): FLOOR * 1.02})
        self.report(f"disabled_ok = {values['disabled_ok']}")
        self.assertEqual(values["disabled_ok"], 1)

    def test_run_too_short_after_en_fails(self):
        times, columns = made_up_run(end=EN_TIME + 3.9e-6)
        self.report("3.9 us after EN")
        with self.assertRaises(MeasurementError):
            startup.figures(times, columns)


class FileTests(ProgressCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def write(self, times, columns, names=startup.VECTORS):
        path = Path(self.folder.name) / "startup.txt"
        lines = wrdata.wrdata_lines(times, [columns[name] for name in names], ("time",) + tuple(names))
        path.write_text("\n".join(lines) + "\n")
        return path

    def run_post(self, path):
        return subprocess.run([sys.executable, str(POST), str(path)], capture_output=True, text=True)

    def test_file_gives_the_figures(self):
        run = self.run_post(self.write(*made_up_run()))
        self.report(run.stdout.splitlines()[-1] if run.stdout else run.stderr)
        self.assertEqual(run.returncode, 0, run.stderr)
        self.assertIn("t_start_us = 0.54", run.stdout)

    def test_garbled_line_fails(self):
        path = self.write(*made_up_run())
        lines = path.read_text().splitlines()
        lines[300] = lines[300].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
        run = self.run_post(path)
        self.report(f"exit {run.returncode}: {run.stderr.strip()}")
        self.assertEqual(run.returncode, 1)
        self.assertNotIn("t_start_us", run.stdout)

    def test_missing_stage_vector_fails(self):
        times, columns = made_up_run()
        run = self.run_post(self.write(times, columns, names=startup.VECTORS[2:]))
        self.report(f"exit {run.returncode}: {run.stderr.strip()}")
        self.assertEqual(run.returncode, 1)

    def test_short_file_fails(self):
        times, columns = made_up_run()
        cut = len(times) - 100
        run = self.run_post(self.write(times[:cut], {name: values[:cut] for name, values in columns.items()}))
        self.report(f"exit {run.returncode}: {run.stderr.strip()}")
        self.assertEqual(run.returncode, 1)

    def test_missing_file_fails(self):
        run = self.run_post(Path(self.folder.name) / "nothing.txt")
        self.report(f"exit {run.returncode}: {run.stderr.strip()}")
        self.assertEqual(run.returncode, 1)


if __name__ == "__main__":
    unittest.main()
