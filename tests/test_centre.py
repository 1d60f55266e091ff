"""Centre bench tests"""

import math
import random
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "centre.py"
DECK = ROOT / "benches" / "centre.sp"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import centre
from channel_post import EN_PWL, SLOWEST
from progress import ProgressCase
import wrdata

# Simulated runs, with the schematic until the channel layout exists
SIGNOFF_CORNERS = ("tt",)
SIGNOFF_VIEW = ("--schematic",)
SIGNOFF_OUT = ROOT / "build" / "tests" / "centre_signoff"

# Made-up runs on the deck's 0.5 ns grid
STEP = 0.5e-9
COMMON_MODE = 1.65
SWING = 1.2

# Hand-worked case: 100 * 0.3 / 7.35
FA = 7.5e6
FB = 7.2e6
MISMATCH = 4.081632653061224


# A ring held to one side before its start, below the detector's band
HELD = -0.3


# Made-up runs

def ring_wave(frequency, count, seed, start=None):
    """Differential output of a ring, a sine when frequency is set and else a stopped ring.

    With a start time the ring is held at HELD until then and rises from zero
    at it, so its first qualified crossing is at start.
    """
    if frequency is None:
        generator = random.Random(seed)
        return [generator.gauss(0.0, 1e-6) for _ in range(count)]
    if start is None:
        return [SWING / 2 * math.sin(2 * math.pi * frequency * index * STEP + 0.3) for index in range(count)]
    return [HELD if index * STEP < start else SWING / 2 * math.sin(2 * math.pi * frequency * (index * STEP - start))
            for index in range(count)]


def made_up_run(fa=FA, fb=FB, end=centre.RUN_END, start=None):
    count = int(round(end / STEP)) + 1
    times = [index * STEP for index in range(count)]
    columns = []
    for seed, frequency in ((1, fa), (2, fb)):
        vd = ring_wave(frequency, count, seed, start)
        columns.append([COMMON_MODE + value / 2 for value in vd])
        columns.append([COMMON_MODE - value / 2 for value in vd])
    return times, columns


def wrdata_lines(times, columns, names=("time",) + centre.VECTORS):
    """Lines of a wrdata file of the bench."""
    return wrdata.wrdata_lines(times, columns, names)


def run_post(path):
    return subprocess.run([sys.executable, str(POST), str(path)], capture_output=True, text=True)


def printed(output):
    """Return every printed figure as name: [values] and the note lines."""
    values = {}
    notes = []
    for line in output.splitlines():
        name, equals, number = line.partition(" = ")
        if equals:
            values.setdefault(name.strip(), []).append(float(number))
        else:
            notes.append(line)
    return values, notes


class Case(ProgressCase):

    def setUp(self):
        super().setUp()
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def write(self, lines, name="centre.txt"):
        path = Path(self.folder.name) / name
        path.write_text("\n".join(lines) + "\n")
        return path

    def post(self, **options):
        times, columns = made_up_run(**options)
        run = run_post(self.write(wrdata_lines(times, columns)))
        self.assertEqual(run.returncode, 0, run.stderr)
        return printed(run.stdout)


class RunningRingTests(Case):

    def test_two_sines(self):
        values, notes = self.post()
        fa, fb = values["f0_mhz"]
        mismatch = values["ring_mismatch_pct"][0]
        self.report(f"f0_mhz = {fa:.9g}, {fb:.9g}, ring_mismatch_pct = {mismatch:.9g}")
        self.assertLess(abs(fa / 7.5 - 1), 1e-6)
        self.assertLess(abs(fb / 7.2 - 1), 1e-6)
        self.assertLess(abs(mismatch / MISMATCH - 1), 1e-6)
        self.assertAlmostEqual(values["swing_a_v"][0], SWING, delta=1e-3)
        self.assertAlmostEqual(values["swing_b_v"][0], SWING, delta=1e-3)
        needed = centre.SETTLE + centre.PERIODS + 1
        self.assertTrue(any(re.fullmatch(rf"f0 ring A: qualified crossings found {needed} of {needed} needed, \d+ in the run", note) for note in notes), notes)
        self.assertTrue(any(re.fullmatch(rf"f0 ring B: qualified crossings found {needed} of {needed} needed, \d+ in the run", note) for note in notes), notes)

    def test_swapped_rings_change_the_sign(self):
        values, _ = self.post(fa=FB, fb=FA)
        fa, fb = values["f0_mhz"]
        mismatch = values["ring_mismatch_pct"][0]
        self.report(f"rings swapped: f0_mhz = {fa:.9g}, {fb:.9g}, ring_mismatch_pct = {mismatch:.9g}")
        self.assertLess(abs(fa / 7.2 - 1), 1e-6)
        self.assertLess(abs(fb / 7.5 - 1), 1e-6)
        self.assertLess(abs(mismatch / -MISMATCH - 1), 1e-6)

    def test_equal_rings_read_zero_mismatch(self):
        values, _ = self.post(fa=FA, fb=FA)
        self.report(f"equal rings: ring_mismatch_pct = {values['ring_mismatch_pct'][0]:.3g}")
        self.assertLess(abs(values["ring_mismatch_pct"][0]), 1e-6)

    def test_figure_order(self):
        times, columns = made_up_run()
        run = run_post(self.write(wrdata_lines(times, columns)))
        names = [line.partition(" = ")[0] for line in run.stdout.splitlines() if " = " in line]
        self.report(" ".join(names))
        self.assertEqual(names, ["f0_mhz", "fa_mhz", "swing_a_v", "f0_mhz", "fb_mhz", "swing_b_v", "ring_mismatch_pct"])


class StoppedRingTests(Case):

    def check_stopped(self, fa, fb, which):
        values, notes = self.post(fa=fa, fb=fb)
        mismatch = values["ring_mismatch_pct"]
        self.report(f"{which} stopped: f0_mhz = {values['f0_mhz']}, ring_mismatch_pct = {mismatch}")
        self.assertEqual(mismatch, [centre.FAILED_MISMATCH])
        self.assertIn(f"ring_mismatch: {which} without qualified oscillation, "
                      f"so the mismatch cannot be measured and reads 200", notes)
        return values["f0_mhz"]

    def test_ring_b_stopped(self):
        fa, fb = self.check_stopped(FA, None, "ring B")
        self.assertLess(abs(fa / 7.5 - 1), 1e-6)
        self.assertEqual(fb, 0.0)

    def test_ring_a_stopped(self):
        fa, fb = self.check_stopped(None, FB, "ring A")
        self.assertEqual(fa, 0.0)
        self.assertLess(abs(fb / 7.2 - 1), 1e-6)

    def test_both_stopped(self):
        self.assertEqual(self.check_stopped(None, None, "rings A and B"), [0.0, 0.0])

    def test_too_few_periods_read_zero(self):
        # One qualified crossing short of the settling and measured periods
        needed = centre.SETTLE + centre.PERIODS + 1
        slow = (needed - 0.5) / centre.RUN_END
        values, notes = self.post(fb=slow)
        self.report(f"ring B at {slow / 1e6:.4f} MHz: f0_mhz = {values['f0_mhz']}")
        self.assertEqual(values["f0_mhz"][1], 0.0)
        self.assertIn(f"f0 ring B: qualified crossings found {needed - 1} of {needed} needed, {needed - 1} in the run", notes)


class WindowTests(Case):
    """Rings that start at the window's latest start, either side of its lowest frequency."""

    def read(self, frequency, start):
        values, notes = self.post(fa=frequency, fb=FB, start=start)
        fa = values["f0_mhz"][0] * 1e6
        self.report(f"ring A at {frequency / 1e6:.5f} MHz from {start * 1e6:.4f} us reads {fa / 1e6:.6g} MHz")
        return fa, notes

    def test_window_of_the_deck(self):
        window = centre.window()
        self.report(window.note())
        self.assertEqual(window.end, centre.RUN_END)
        self.assertEqual(window.periods, centre.SETTLE + centre.PERIODS)
        self.assertGreaterEqual(window.spare(SLOWEST), 1.0)

    def test_just_above_the_lowest_frequency_is_read(self):
        window = centre.window()
        frequency = window.lowest * 1.02
        fa, notes = self.read(frequency, window.begin)
        self.assertLess(abs(fa / frequency - 1), 1e-5)
        self.assertIn(f"f0: {window.note()}", notes)

    def test_just_below_the_lowest_frequency_reads_zero(self):
        window = centre.window()
        fa, _ = self.read(window.lowest * 0.98, window.begin)
        self.assertEqual(fa, 0.0)

    def test_slowest_ring_is_read_with_a_period_to_spare(self):
        window = centre.window()
        for start in (window.begin, window.begin + 1 / SLOWEST):
            fa, _ = self.read(SLOWEST, start)
            self.assertLess(abs(fa / SLOWEST - 1), 1e-5)


class BrokenFileTests(Case):
    """Every case must exit non-zero with an error on stderr and print no figure."""

    def check_fails(self, path, message):
        run = run_post(path)
        self.report(f"{run.stderr.strip()}")
        self.assertNotEqual(run.returncode, 0)
        self.assertIn("centre.py: error:", run.stderr)
        self.assertIn(message, run.stderr)
        self.assertNotIn(" = ", run.stdout)

    def lines(self):
        times, columns = made_up_run()
        return wrdata_lines(times, columns)

    def test_missing_file(self):
        self.check_fails(Path(self.folder.name) / "centre.txt", "No such file")

    def test_empty_file(self):
        self.check_fails(self.write([""]), "header names nothing")

    def test_not_a_number(self):
        lines = self.lines()
        lines[2000] = lines[2000].replace(lines[2000].split()[3], "1.65e+0x", 1)
        self.check_fails(self.write(lines), "line 2001 does not parse")

    def test_nan(self):
        lines = self.lines()
        lines[2000] = lines[2000].replace(lines[2000].split()[2], "nan", 1)
        self.check_fails(self.write(lines), "is not a finite number")

    def test_missing_column_on_one_line(self):
        lines = self.lines()
        lines[1500] = " ".join(lines[1500].split()[:-1])
        self.check_fails(self.write(lines), "line 1501 has 4 columns, expected 5")

    def test_missing_column(self):
        times, columns = made_up_run()
        lines = wrdata_lines(times, columns[:3], ("time",) + centre.VECTORS[:3])
        self.check_fails(self.write(lines), "expected time v(outa_p) v(outa_n) v(outb_p) v(outb_n)")

    def test_truncated_within_a_line(self):
        lines = self.lines()[:2001]
        lines[2000] = lines[2000][:40]
        self.check_fails(self.write(lines), "line 2001 has 3 columns, expected 5")

    def test_truncated_within_a_number(self):
        # The cut number still parses, so only the run's end shows it
        lines = self.lines()[:2001]
        lines[2000] = lines[2000].rstrip()[:-6]
        self.check_fails(self.write(lines), "the run ends at 0.9995 us")

    def test_truncated_at_a_line(self):
        self.check_fails(self.write(self.lines()[:3000]), f"before the transient's end at {centre.RUN_END * 1e6:g} us")

    def test_header_only(self):
        self.check_fails(self.write(self.lines()[:1]), "no data lines")


class DeckTests(Case):
    """The post reads exactly what the deck writes."""

    def test_deck_matches_the_post(self):
        text = DECK.read_text()
        tran = re.search(r"^tran\s+(\S+)\s+(\S+)\s+0\s+(\S+)$", text, re.M)
        wrdata = re.search(r"^wrdata\s+centre\.txt\s+(.*)$", text, re.M)
        self.report(f"tran {tran.groups()}, wrdata {wrdata.group(1)}")
        self.assertEqual(tran.group(1), "1n")
        self.assertEqual(tran.group(3), "1n")
        self.assertAlmostEqual(float(tran.group(2).rstrip("u")) * 1e-6, centre.RUN_END, delta=1e-15)
        self.assertEqual(tuple(wrdata.group(1).split()), centre.VECTORS)
        self.assertIn("set num_threads=1", text)

    def test_deck_starts_from_the_running_bias(self):
        text = DECK.read_text()
        self.report(f"ven en 0 {EN_PWL}")
        self.assertIn(f"\nven en 0 {EN_PWL}\n", text)
        self.assertIn("\nvinp inp 0 {vdd/2-0.3}\n", text)
        self.assertIn("\nvinn inn 0 {vdd/2-0.3}\n", text)


class SignoffRunTests(Case):
    """The channel at zero input through signoff."""

    def test_centre_frequency_and_mismatch(self):
        build = subprocess.run(["make", "-s", "netlists"], cwd=ROOT, capture_output=True, text=True)
        self.assertEqual(build.returncode, 0, build.stdout + build.stderr)
        for corner in SIGNOFF_CORNERS:
            with self.subTest(corner=corner):
                self.report(f"signoff sim centre at {corner} {' '.join(SIGNOFF_VIEW)}")
                run = subprocess.run(
                    ["signoff", "sim", "signoff/channel.toml", "centre", "--corner", corner,
                     *SIGNOFF_VIEW, "--samples", "0", "-j", "1", "--out", str(SIGNOFF_OUT)],
                    cwd=ROOT, capture_output=True, text=True)
                self.assertEqual(run.returncode, 0, run.stdout[-1500:] + run.stderr[-1500:])
                log = SIGNOFF_OUT / "spec" / "centre" / corner / "post.log"
                values, notes = printed(log.read_text())
                self.report(f"{corner}: f0_mhz = {values.get('f0_mhz')}, "
                            f"ring_mismatch_pct = {values.get('ring_mismatch_pct')}")
                self.assertEqual(len(values.get("f0_mhz", [])), 2, log.read_text())
                for frequency in values["f0_mhz"]:
                    self.assertGreaterEqual(frequency, 4)
                    self.assertLessEqual(frequency, 16)
                self.assertEqual(len(values.get("ring_mismatch_pct", [])), 1)
                self.assertTrue(math.isfinite(values["ring_mismatch_pct"][0]))


if __name__ == "__main__":
    unittest.main()
