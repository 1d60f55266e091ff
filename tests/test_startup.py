"""Start-up bench tests"""

import math
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "startup.py"
DECK = ROOT / "benches" / "startup.sp"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import channel_post
import startup
from frequency import MeasurementError
from progress import ProgressCase
import wrdata

# Made-up runs on a 2 ns grid, EN low at the operating point and rising over one step from 0.2 us
STEP = 2e-9
EN_TIME = 0.2e-6
RISE = EN_TIME + STEP / 2
END = startup.RUN_END
PERIOD = 1 / 6e6
SUPPLY = 3.3
FLOOR = startup.FLOOR
STAGE_KEYS = [(ring, index) for ring in ("A", "B") for index in range(1, 5)]

# Differential voltage of each stage while EN is low, the common mode of its
# outputs, and its start after EN
PRE = 2.5
PRE_COMMON = {key: 1.60 + 0.01 * number for number, key in enumerate(STAGE_KEYS)}
STARTS = {key: 0.40e-6 + 0.02e-6 * number for number, key in enumerate(STAGE_KEYS)}

# Supply current while EN is low, falling from 6 to 4 uA over the first 0.1 us,
# and after EN rises
FIRST_CURRENT = 6e-6
DISABLED_CURRENT = 4e-6
SETTLING = 0.1e-6
RUNNING_CURRENT = 20e-6


def made_up_run(starts=None, pre=None, swings=None, end=END, period=PERIOD):
    """Return times and the columns of a start-up run.

    Each stage holds pre (default PRE) around its PRE_COMMON while EN is low
    and sits 10 mV below zero after EN rises. Where its start is not None it
    then swings as a sine of 1 V peak-to-peak (or its swings entry), whose
    first rise through zero after a full negative half cycle is its start
    after EN crosses half its step.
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
            common = 1.65
            if index <= low:
                vd = pre[key]
                common = PRE_COMMON[key]
            elif start is None or t < RISE + start - period / 2:
                vd = -0.01
            else:
                vd = swings[key] / 2 * math.sin(2 * math.pi * (t - RISE - start) / period)
            columns[pname].append(common + vd / 2)
            columns[nname].append(common - vd / 2)
        columns["v(en)"].append(0.0 if index <= low else SUPPLY)

        # Supply current, negative as ngspice gives it
        if index > low:
            current = RUNNING_CURRENT
        elif t < SETTLING:
            current = FIRST_CURRENT + (DISABLED_CURRENT - FIRST_CURRENT) * t / SETTLING
        else:
            current = DISABLED_CURRENT
        columns["i(vdd)"].append(-current)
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

    def test_slowest_ring_at_the_latest_start(self):
        values, _ = figures_of(starts={key: channel_post.START for key in STAGE_KEYS},
                               period=1 / channel_post.SLOWEST)
        self.report(f"every stage at {channel_post.SLOWEST / 1e6:g} MHz from {channel_post.START * 1e6:g} us "
                    f"after EN: t_start_us = {values['t_start_us']:.5f}")
        for ring, index in STAGE_KEYS:
            self.assertAlmostEqual(values[f"t_start_{ring.lower()}{index}_us"], channel_post.START * 1e6, delta=1e-4)
        self.assertAlmostEqual(values["t_start_us"], channel_post.START * 1e6, delta=1e-4)

    def test_run_too_short_after_en_fails(self):
        times, columns = made_up_run(end=EN_TIME + 3.9e-6)
        self.report("3.9 us after EN")
        with self.assertRaises(MeasurementError):
            startup.figures(times, columns)


class DisabledStateTests(ProgressCase):
    """Supply current and stage outputs of the disabled state before EN rises."""

    def test_disabled_current_hand_worked(self):
        # Average 5 uA for the first 0.1 us and 4 uA for the next 0.1 us
        values, _ = figures_of()
        self.report(f"idd_disabled_ua = {values['idd_disabled_ua']:.6g}, worked by hand as 4.5 uA")
        self.assertAlmostEqual(values["idd_disabled_ua"], 4.5, delta=1e-9)

    def test_outputs_of_every_stage_before_en(self):
        held = {("A", 2): 2.2, ("B", 3): 2.8}
        values, _ = figures_of(pre=held)
        for key in STAGE_KEYS:
            name = f"{key[0].lower()}{key[1]}"
            difference = held.get(key, PRE)
            self.report(f"{name}: p {values[f'p_{name}_pre_v']:.4f} V, n {values[f'n_{name}_pre_v']:.4f} V, "
                        f"d {values[f'd_{name}_pre_v']:.4f} V")
            self.assertAlmostEqual(values[f"p_{name}_pre_v"], PRE_COMMON[key] + difference / 2, places=9)
            self.assertAlmostEqual(values[f"n_{name}_pre_v"], PRE_COMMON[key] - difference / 2, places=9)
            self.assertAlmostEqual(values[f"d_{name}_pre_v"], difference, places=9)

    def test_figure_names_and_order(self):
        times, columns = made_up_run()
        names = [name for name, _ in startup.figures(times, columns)[0]]
        self.report(" ".join(names))
        stages = [name for ring in "ab" for index in range(1, 5)
                  for name in (f"p_{ring}{index}_pre_v", f"n_{ring}{index}_pre_v", f"d_{ring}{index}_pre_v",
                               f"t_start_{ring}{index}_us")]
        self.assertEqual(names, ["after_en_us", "idd_disabled_ua", *stages, "disabled_ok",
                                 "t_start_a_us", "t_start_b_us", "t_start_us"])

    def test_en_rising_from_the_first_sample_fails(self):
        times, columns = made_up_run()
        columns["v(en)"] = [0.0] + [SUPPLY] * (len(times) - 1)
        with self.assertRaises(MeasurementError) as caught:
            startup.figures(times, columns)
        self.report(str(caught.exception))
        self.assertIn("EN starts to rise at the first sample", str(caught.exception))

    def test_en_starting_high_fails(self):
        # The running bias schedule of the other benches, EN high at the operating point
        times, columns = made_up_run()
        columns["v(en)"] = [0.0 if 21e-9 <= t <= 31e-9 else SUPPLY for t in times]
        with self.assertRaises(MeasurementError) as caught:
            startup.figures(times, columns)
        self.report(str(caught.exception))
        self.assertIn("EN does not rise", str(caught.exception))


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
        self.assertIn("idd_disabled_ua = 4.5\n", run.stdout)
        self.assertIn("p_a1_pre_v = 2.85\n", run.stdout)
        self.assertIn("n_a1_pre_v = 0.35\n", run.stdout)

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

    def test_missing_current_vector_fails(self):
        times, columns = made_up_run()
        run = self.run_post(self.write(times, columns, names=startup.VECTORS[:-1]))
        self.report(f"exit {run.returncode}: {run.stderr.strip()}")
        self.assertEqual(run.returncode, 1)
        self.assertIn("expected time", run.stderr)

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


class DeckTests(ProgressCase):
    """The post reads exactly what the deck writes."""

    def test_deck_matches_the_post(self):
        text = DECK.read_text()
        tran = re.search(r"^tran\s+(\S+)\s+(\S+)\s+0\s+(\S+)$", text, re.M)
        vectors = re.search(r"^wrdata\s+startup\.txt\s+(.*)$", text, re.M)
        self.report(f"tran {tran.groups()}, wrdata {vectors.group(1)}")
        self.assertEqual((tran.group(1), tran.group(3)), ("1n", "1n"))
        self.assertAlmostEqual(float(tran.group(2).rstrip("u")) * 1e-6, startup.RUN_END, delta=1e-15)
        self.assertEqual(tuple(vectors.group(1).split()), startup.VECTORS)
        self.assertIn("set num_threads=1", text)

    def test_deck_starts_from_the_disabled_state(self):
        line = re.search(r"^ven\s+en\s+0\s+(.*)$", DECK.read_text(), re.M).group(1)
        self.report(f"ven en 0 {line}")
        self.assertEqual(line, "pwl(0 0 0.2u 0 0.201u {vdd})")


if __name__ == "__main__":
    unittest.main()
