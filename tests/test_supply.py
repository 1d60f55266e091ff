"""Supply bench tests"""

import math
import random
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "supply.py"
DECK = ROOT / "benches" / "supply.sp"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import channel_post
import supply
from frequency import MeasurementError
from progress import ProgressCase
import wrdata

# Made-up runs on a 1 ns grid, EN rising over one step at 0.1 us
STEP = 1e-9
SUPPLY = 3.3
COMMON_MODE = 1.65
EN_TIME = 0.1e-6
RING_START = 0.25e-6
EDGES = (1.6e-6, 3.0e-6)
RAMP = 10e-9
LEVELS = (-0.020, 0.0, 0.020)

# Ring A on each plateau, and the current before EN rises
FREQUENCIES = (6.6e6, 6.8e6, 7.0e6)
SWING = 1.2
HELD = 1.5
DISABLED_CURRENT = 5e-6

# Extra current after each plateau starts and before a running plateau ends,
# both outside the averaging window
SPIKE = 10e-6
SPIKE_AFTER_START = 0.2e-6
SPIKE_BEFORE_END = 0.3e-6


# Made-up runs

def made_up_run(currents_ua, stopped=(), edges=EDGES, en_time=EN_TIME, end=supply.RUN_END):
    """Return times and the columns of a supply bench run.

    Plateau k holds LEVELS[k] of input and draws currents_ua[k] after its first
    0.2 us. Ring A runs at FREQUENCIES[k] from the plateau's start (from 0.25 us
    after EN on the first), unless k is in stopped, where it sits at solver noise.
    """
    count = int(round(end / STEP)) + 1
    times = [index * STEP for index in range(count)]
    starts = (0.0, edges[0] + RAMP, edges[1] + RAMP)
    stops = (edges[0], edges[1], end)
    generator = random.Random(7)
    columns = [[] for _ in supply.VECTORS]
    for t in times:
        # A sample at an edge, within rounding of the time grid, is still on the plateau before it
        plateau = sum(1 for edge in edges if t > edge + STEP / 100)
        start = max(starts[plateau], en_time)

        # Input with ramps between plateaus
        if plateau and t < starts[plateau]:
            fraction = (t - edges[plateau - 1]) / RAMP
            vin = LEVELS[plateau - 1] + fraction * (LEVELS[plateau] - LEVELS[plateau - 1])
        else:
            vin = LEVELS[plateau]

        # Ring A output
        ring_start = start + RING_START if plateau == 0 else start
        if t <= en_time:
            vd = HELD
        elif plateau in stopped:
            vd = generator.gauss(0.0, 1e-6)
        elif t < ring_start:
            vd = -0.01
        else:
            vd = SWING / 2 * math.sin(2 * math.pi * FREQUENCIES[plateau] * (t - ring_start))

        # Supply current, negative as ngspice gives it
        if t <= en_time:
            current = DISABLED_CURRENT
        else:
            current = currents_ua[plateau] * 1e-6
            if t < start + SPIKE_AFTER_START:
                current += SPIKE
            if plateau not in stopped and t > stops[plateau] - SPIKE_BEFORE_END:
                current += SPIKE

        row = (COMMON_MODE + vd / 2, COMMON_MODE - vd / 2, COMMON_MODE + vin / 2, COMMON_MODE - vin / 2,
               0.0 if t <= en_time else SUPPLY, -current)
        for column, value in zip(columns, row):
            column.append(value)
    return times, columns


def wrdata_lines(times, columns, names=("time",) + supply.VECTORS):
    """Lines of a wrdata file of the bench."""
    return wrdata.wrdata_lines(times, columns, names)


def run_post(path):
    return subprocess.run([sys.executable, str(POST), str(path)], capture_output=True, text=True)


def printed(output):
    """Return the printed figures as name: value, the figure lines and the note lines."""
    values = {}
    figures = []
    notes = []
    for line in output.splitlines():
        name, equals, number = line.partition(" = ")
        if equals:
            values[name] = float(number)
            figures.append(line)
        else:
            notes.append(line)
    return values, figures, notes


class Case(ProgressCase):

    def setUp(self):
        super().setUp()
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def write(self, lines):
        path = Path(self.folder.name) / "supply.txt"
        path.write_text("\n".join(lines) + "\n")
        return path

    def post(self, currents_ua, **options):
        times, columns = made_up_run(currents_ua, **options)
        run = run_post(self.write(wrdata_lines(times, columns)))
        self.assertEqual(run.returncode, 0, run.stderr)
        return printed(run.stdout)


class PlateauCurrentTests(Case):

    def check_currents(self, currents_ua):
        values, figures, notes = self.post(currents_ua)
        self.report(", ".join(figures[:4]))
        for (name, _), current in zip(supply.PLATEAUS, currents_ua):
            self.assertAlmostEqual(values[f"idd_{name}_ua"], current, delta=1e-5)
        self.assertAlmostEqual(values["idd_ua"], max(currents_ua), delta=1e-5)
        return values, figures, notes

    def test_largest_last(self):
        self.check_currents((21.5, 22.5, 23.5))

    def test_largest_first(self):
        self.check_currents((23.5, 22.5, 21.5))

    def test_largest_in_the_middle(self):
        self.check_currents((21.5, 23.5, 22.5))

    def test_just_above_the_limit(self):
        _, figures, _ = self.check_currents((22.0, 25.001, 22.0))
        self.assertIn("idd_0_ua = 25.001", figures)
        self.assertIn("idd_ua = 25.001", figures)

    def test_just_below_the_limit(self):
        _, figures, _ = self.check_currents((22.0, 24.999, 22.0))
        self.assertIn("idd_0_ua = 24.999", figures)
        self.assertIn("idd_ua = 24.999", figures)

    def test_figure_names_and_order(self):
        _, figures, _ = self.post((21.5, 22.5, 23.5))
        names = [figure.partition(" = ")[0] for figure in figures]
        self.report(" ".join(names))
        self.assertEqual(names, ["idd_m20_ua", "idd_0_ua", "idd_p20_ua", "idd_ua",
                                 "fa_m20_mhz", "fa_0_mhz", "fa_p20_mhz"])

    def test_ring_frequency_on_each_plateau(self):
        values, _, notes = self.post((21.5, 22.5, 23.5))
        for (name, _), frequency in zip(supply.PLATEAUS, FREQUENCIES):
            self.report(f"fa_{name}_mhz = {values[f'fa_{name}_mhz']:.7g}")
            self.assertLess(abs(values[f"fa_{name}_mhz"] * 1e6 / frequency - 1), 1e-5)
            self.assertTrue(any(re.fullmatch(rf"idd_{name}: window [0-9.]+ to [0-9.]+ us, "
                                             rf"the {supply.PERIODS} measured periods of ring A", note)
                                for note in notes), notes)


class StoppedRingTests(Case):
    """A stopped ring is averaged over its plateau after the settling time."""

    def test_stopped_on_each_plateau(self):
        for plateau, (name, _) in enumerate(supply.PLATEAUS):
            with self.subTest(plateau=name):
                currents = [21.5, 22.5, 23.5]
                currents[plateau] = 30.0
                values, figures, notes = self.post(currents, stopped=(plateau,))
                self.report(f"ring A stopped on {name}: {figures[plateau]}, {figures[3]}")
                self.assertAlmostEqual(values[f"idd_{name}_ua"], 30.0, delta=1e-5)
                self.assertAlmostEqual(values["idd_ua"], 30.0, delta=1e-5)
                self.assertEqual(values[f"fa_{name}_mhz"], 0.0)
                pattern = (rf"idd_{name}: window [0-9.]+ to [0-9.]+ us, the plateau after 0.5 us of settling, "
                           rf"because ring A has 0 of {supply.SETTLE + supply.PERIODS + 1} qualified crossings")
                self.assertTrue(any(re.fullmatch(pattern, note) for note in notes), notes)

    def test_stopped_ring_below_the_others_is_still_measured(self):
        values, figures, _ = self.post((21.5, 12.0, 23.5), stopped=(1,))
        self.report(", ".join(figures[:4]))
        self.assertAlmostEqual(values["idd_0_ua"], 12.0, delta=1e-5)
        self.assertAlmostEqual(values["idd_ua"], 23.5, delta=1e-5)


class TimeMeanTests(Case):

    def test_ramp_between_samples(self):
        times = [0.0, 1.0, 2.0, 3.0]
        values = [0.0, 2.0, 4.0, 6.0]
        for start, stop in ((0.0, 3.0), (0.25, 0.75), (0.5, 2.5), (1.0, 2.0), (2.9, 3.0)):
            mean = channel_post.time_mean(times, values, start, stop)
            self.report(f"mean of 2t from {start} to {stop} = {mean:.9g}")
            self.assertAlmostEqual(mean, start + stop, places=12)

    def test_step_is_weighted_by_time(self):
        times = [0.0, 1.0, 1.0 + 1e-9, 4.0]
        values = [1.0, 1.0, 5.0, 5.0]
        self.assertAlmostEqual(channel_post.time_mean(times, values, 0.0, 4.0), 4.0, delta=1e-8)

    def test_window_outside_the_run_fails(self):
        times = [0.0, 1.0, 2.0]
        values = [1.0, 1.0, 1.0]
        for start, stop in ((-0.5, 1.0), (1.0, 2.5), (1.5, 1.5), (1.5, 1.0)):
            with self.subTest(start=start, stop=stop):
                with self.assertRaises(MeasurementError):
                    channel_post.time_mean(times, values, start, stop)


class BrokenRunTests(Case):
    """Every case must exit non-zero with an error on stderr and print no figure."""

    def check_fails(self, path, message):
        run = run_post(path)
        self.report(run.stderr.strip())
        self.assertNotEqual(run.returncode, 0)
        self.assertIn("supply.py: error:", run.stderr)
        self.assertIn(message, run.stderr)
        self.assertNotIn(" = ", run.stdout)

    def lines(self, **options):
        times, columns = made_up_run((21.5, 22.5, 23.5), **options)
        return wrdata_lines(times, columns)

    def test_missing_file(self):
        self.check_fails(Path(self.folder.name) / "supply.txt", "No such file")

    def test_not_a_number(self):
        lines = self.lines()
        fields = lines[3000].split()
        fields[6] = "-2.2e-05x"
        lines[3000] = " ".join(fields)
        self.check_fails(self.write(lines), "line 3001 does not parse")

    def test_nan_current(self):
        lines = self.lines()
        fields = lines[3000].split()
        fields[6] = "nan"
        lines[3000] = " ".join(fields)
        self.check_fails(self.write(lines), "i(vdd): sample 2999 is not a finite number")

    def test_missing_column_on_one_line(self):
        lines = self.lines()
        lines[3000] = " ".join(lines[3000].split()[:-1])
        self.check_fails(self.write(lines), "line 3001 has 6 columns, expected 7")

    def test_missing_current_column(self):
        times, columns = made_up_run((21.5, 22.5, 23.5))
        lines = wrdata_lines(times, columns[:5], ("time",) + supply.VECTORS[:5])
        self.check_fails(self.write(lines), "expected time v(outa_p)")

    def test_truncated_within_a_line(self):
        lines = self.lines()[:3001]
        lines[3000] = lines[3000][:60]
        self.check_fails(self.write(lines), "line 3001 has 4 columns, expected 7")

    def test_truncated_at_a_line(self):
        lines = self.lines()
        self.check_fails(self.write(lines[:len(lines) * 3 // 4]), f"before the transient's end at {supply.RUN_END * 1e6:g} us")

    def test_input_without_the_last_plateau(self):
        # Hold the input at 0 mV after the second edge
        lines = self.lines(edges=(EDGES[0], supply.RUN_END + 1e-6))
        self.check_fails(self.write(lines), "the input has no plateau at +20 mV")

    def test_plateau_shorter_than_the_settling_time(self):
        lines = self.lines(edges=(EDGES[0], EDGES[0] + 0.3e-6))
        self.check_fails(self.write(lines), "shorter than the 0.5 us settling time")

    def test_en_never_rises(self):
        lines = self.lines(en_time=supply.RUN_END + 1e-6)
        self.check_fails(self.write(lines), "EN does not rise")

    def test_en_rises_after_the_first_plateau(self):
        lines = self.lines(en_time=3e-6)
        self.check_fails(self.write(lines), f"after the plateau ends at {EDGES[0] * 1e6:g} us")


class DeckTests(Case):
    """The post reads exactly what the deck writes."""

    def test_deck_matches_the_post(self):
        text = DECK.read_text()
        tran = re.search(r"^tran\s+(\S+)\s+(\S+)\s+0\s+(\S+)$", text, re.M)
        wrdata = re.search(r"^wrdata\s+supply\.txt\s+(.*)$", text, re.M)
        self.report(f"tran {tran.groups()}, wrdata {wrdata.group(1)}")
        self.assertEqual((tran.group(1), tran.group(3)), ("0.5n", "0.5n"))
        self.assertAlmostEqual(float(tran.group(2).rstrip("u")) * 1e-6, supply.RUN_END, delta=1e-15)
        self.assertEqual(tuple(wrdata.group(1).split()), supply.VECTORS)
        self.assertIn("set num_threads=1", text)

    def test_deck_plateaus(self):
        text = DECK.read_text()

        # Read both input waveforms as (time, volts) pairs
        def points(source):
            found = re.search(rf"^{source}\s+\S+\s+cm\s+pwl\(([^)]*)\)", text, re.M)
            numbers = [float(word.replace("u", "e-6").replace("m", "e-3")) for word in found.group(1).split()]
            return list(zip(numbers[::2], numbers[1::2]))

        inp, inn = points("vinp"), points("vinn")
        self.assertEqual([t for t, _ in inp], [t for t, _ in inn])
        levels = [round(p - n, 9) for (_, p), (_, n) in zip(inp, inn)]
        self.report(f"differential input at {[t * 1e6 for t, _ in inp]} us: {levels}")

        # The last level holds to the end of the run
        held = levels + levels[-1:]
        plateaus = [level for level, following in zip(held, held[1:]) if level == following]
        self.assertEqual(plateaus, [level for _, level in supply.PLATEAUS])


if __name__ == "__main__":
    unittest.main()
