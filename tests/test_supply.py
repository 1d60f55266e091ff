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

# Made-up runs on a 1 ns grid on the deck's schedule: EN high at the operating
# point, low from 21 to 31 ns, low again after the last plateau
STEP = 1e-9
SUPPLY = 3.3
COMMON_MODE = 1.35
EN_POINTS = ((0.0, SUPPLY), (20e-9, SUPPLY), (21e-9, 0.0), (31e-9, 0.0), (32e-9, SUPPLY),
             (6.35e-6, SUPPLY), (6.351e-6, 0.0))
EDGES = (2.35e-6, 4.35e-6)
RAMP = 10e-9
LEVELS = (-0.020, 0.0, 0.020)

# Ring A on each plateau: its first qualified crossing after EN on the first,
# and a full period after the plateau starts on the others
FREQUENCIES = (6.6e6, 6.8e6, 7.0e6)
RING_START = 0.35e-6
SWING = 1.2
HELD = 1.5
LEAD = -0.3

# Current at the operating point and while EN is low
RUNNING_CURRENT = 20e-6
DISABLED_CURRENT = 4e-6

# Current after EN falls at the end, stepping down to DISABLED_CURRENT
SETTLING_CURRENT = 8e-6
SETTLING = 0.35e-6

# Extra current after each plateau starts and before a running plateau ends,
# both outside the averaging window
SPIKE = 10e-6
SPIKE_AFTER_START = 0.2e-6
SPIKE_BEFORE_END = 0.3e-6


# Made-up runs

def crossings(points, level=SUPPLY / 2):
    """Times and directions at which a PWL waveform crosses level."""
    found = []
    for (start, before), (stop, after) in zip(points, points[1:]):
        if (before < level) != (after < level):
            found.append((start + (level - before) / (after - before) * (stop - start), 1 if after > before else -1))
    return found


def pwl_at(points, time):
    """Value of a PWL waveform, held after its last point."""
    for (start, before), (stop, after) in zip(points, points[1:]):
        if time <= stop:
            return before + (after - before) * (time - start) / (stop - start)
    return points[-1][1]


def made_up_run(currents_ua, stopped=(), edges=EDGES, en=EN_POINTS, end=supply.RUN_END,
                frequencies=FREQUENCIES, ring_start=RING_START, offset=0.0):
    """Return times and the columns of a supply bench run.

    Plateau k holds LEVELS[k] + offset of input and draws currents_ua[k] after
    its first 0.2 us. Ring A runs at frequencies[k] from the plateau's start
    and from ring_start after EN rises on the first, unless k is in stopped,
    where it sits at solver noise. After EN falls the current steps from
    SETTLING_CURRENT to DISABLED_CURRENT at SETTLING.
    """
    edges_of_en = crossings(en)
    rises = [time for time, direction in edges_of_en if direction > 0]
    rise = rises[0] if rises else None
    falls = [time for time, direction in edges_of_en if direction < 0 and rise is not None and time > rise]
    fall = falls[0] if falls else None

    count = int(round(end / STEP)) + 1
    times = [index * STEP for index in range(count)]
    starts = (0.0, edges[0] + RAMP, edges[1] + RAMP)
    stops = (edges[0], edges[1], end if fall is None else fall)
    generator = random.Random(7)
    columns = [[] for _ in supply.VECTORS]
    for t in times:
        # A sample at an edge, within rounding of the time grid, is still on the plateau before it
        plateau = sum(1 for edge in edges if t > edge + STEP / 100)
        voltage = pwl_at(en, t)
        running = rise is not None and t > rise and (fall is None or t <= fall)

        # Input with ramps between plateaus
        if plateau and t < starts[plateau]:
            fraction = (t - edges[plateau - 1]) / RAMP
            vin = LEVELS[plateau - 1] + fraction * (LEVELS[plateau] - LEVELS[plateau - 1])
        else:
            vin = LEVELS[plateau]
        vin += offset

        # Ring A output, held in the low band after EN until its start on the first plateau
        if not running:
            vd = HELD if voltage < SUPPLY / 2 else 0.0
        elif plateau in stopped:
            vd = generator.gauss(0.0, 1e-6)
        elif plateau == 0 and t < rise + ring_start:
            vd = LEAD
        else:
            begin = rise + ring_start if plateau == 0 else starts[plateau]
            vd = SWING / 2 * math.sin(2 * math.pi * frequencies[plateau] * (t - begin))

        # Supply current, negative as ngspice gives it
        if fall is not None and t > fall:
            current = SETTLING_CURRENT if t < fall + SETTLING else DISABLED_CURRENT
        elif running:
            current = currents_ua[plateau] * 1e-6
            if t < max(starts[plateau], rise) + SPIKE_AFTER_START:
                current += SPIKE
            if plateau not in stopped and t > stops[plateau] - SPIKE_BEFORE_END:
                current += SPIKE
        else:
            current = RUNNING_CURRENT if voltage >= SUPPLY / 2 else DISABLED_CURRENT

        row = (COMMON_MODE + vd / 2, COMMON_MODE - vd / 2, COMMON_MODE + vin / 2, COMMON_MODE - vin / 2,
               voltage, -current)
        for column, value in zip(columns, row):
            column.append(value)
    return times, columns


def en_points(*points):
    """EN of the deck up to its rise after the pulse, then the given points."""
    return EN_POINTS[:5] + points


def late_rise(time):
    """EN of the deck with its pulse held low until it rises over 1 ns from time."""
    return EN_POINTS[:3] + ((time, 0.0), (time + 1e-9, SUPPLY)) + EN_POINTS[5:]


def deck_points(source):
    """PWL points of one source of the deck as (seconds, volts), with {vdd} at SUPPLY."""
    found = re.search(rf"^{source}\s+\S+\s+\S+\s+pwl\(([^)]*)\)", DECK.read_text(), re.M)
    scales = {"u": 1e-6, "n": 1e-9, "m": 1e-3}
    numbers = []
    for word in found.group(1).split():
        if word == "{vdd}":
            numbers.append(SUPPLY)
        elif word[-1] in scales:
            numbers.append(float(word[:-1]) * scales[word[-1]])
        else:
            numbers.append(float(word))
    return list(zip(numbers[::2], numbers[1::2]))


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
        for (name, *_), current in zip(supply.PLATEAUS, currents_ua):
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
        self.assertEqual(names, ["idd_m20_ua", "idd_0_ua", "idd_p20_ua", "idd_ua", "idd_disabled_ua",
                                 "fa_m20_mhz", "fa_0_mhz", "fa_p20_mhz"])

    def test_ring_frequency_on_each_plateau(self):
        values, _, notes = self.post((21.5, 22.5, 23.5))
        for (name, *_), frequency in zip(supply.PLATEAUS, FREQUENCIES):
            self.report(f"fa_{name}_mhz = {values[f'fa_{name}_mhz']:.7g}")
            self.assertLess(abs(values[f"fa_{name}_mhz"] * 1e6 / frequency - 1), 1e-5)
            self.assertTrue(any(re.fullmatch(rf"idd_{name}: window [0-9.]+ to [0-9.]+ us, "
                                             rf"the {supply.PERIODS} measured periods of ring A", note)
                                for note in notes), notes)

    def test_input_just_inside_its_tolerance(self):
        values, figures, _ = self.post((21.5, 22.5, 23.5), offset=0.9e-3)
        self.report(f"input 0.9 mV off every level: {', '.join(figures[:4])}")
        self.assertAlmostEqual(values["idd_ua"], 23.5, delta=1e-5)


class StoppedRingTests(Case):
    """A stopped ring is averaged over its plateau after the settling time."""

    def test_stopped_on_each_plateau(self):
        for plateau, (name, *_) in enumerate(supply.PLATEAUS):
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

    def test_plateau_just_longer_than_the_settling_time(self):
        # Raise EN at 1.8405 us, 0.5095 us before the first plateau ends
        values, figures, _ = self.post((30.0, 22.5, 23.5), stopped=(0,), en=late_rise(1.84e-6))
        self.report(f"EN rises at 1.8405 us with ring A stopped: {figures[0]}")
        self.assertAlmostEqual(values["idd_m20_ua"], 30.0, delta=1e-5)
        self.assertEqual(values["fa_m20_mhz"], 0.0)


class DisabledCurrentTests(Case):
    """The current 0.3 to 0.5 us after EN falls at the end of the run."""

    def test_hand_worked_value(self):
        # Average 8 uA for 0.05 us and 4 uA for 0.15 us, 0.3 to 0.5 us after EN falls
        values, figures, notes = self.post((21.5, 22.5, 23.5))
        self.report(f"{figures[4]}, worked by hand as 5 uA")
        self.assertAlmostEqual(values["idd_disabled_ua"], 5.0, delta=1e-6)
        self.assertIn("idd_disabled: EN falls at 6.3505 us, window 6.6505 to 6.8505 us, "
                      "the 0.2 us before it average 8 uA", notes)

    def test_disabled_current_is_not_in_the_row(self):
        values, _, _ = self.post((1.5, 2.5, 3.5))
        self.report(f"idd_disabled_ua = {values['idd_disabled_ua']:.6g}, idd_ua = {values['idd_ua']:.6g}")
        self.assertAlmostEqual(values["idd_disabled_ua"], 5.0, delta=1e-6)
        self.assertAlmostEqual(values["idd_ua"], 3.5, delta=1e-5)

    def test_en_rising_just_after_the_window(self):
        values, _, _ = self.post((21.5, 22.5, 23.5), en=EN_POINTS + ((6.851e-6, 0.0), (6.852e-6, SUPPLY)))
        self.report(f"EN rises again at 6.8515 us: idd_disabled_ua = {values['idd_disabled_ua']:.6g}")
        self.assertAlmostEqual(values["idd_disabled_ua"], 5.0, delta=1e-6)

    def test_window_ending_just_before_the_run(self):
        # Lower EN 5 ns later, so the window ends 4.5 ns before the run
        values, _, notes = self.post((21.5, 22.5, 23.5),
                                     en=en_points((6.355e-6, SUPPLY), (6.356e-6, 0.0)))
        self.report(f"EN falls at 6.3555 us: idd_disabled_ua = {values['idd_disabled_ua']:.6g}")
        self.assertAlmostEqual(values["idd_disabled_ua"], 5.0, delta=1e-6)
        self.assertTrue(any(note.startswith("idd_disabled: EN falls at 6.3555 us") for note in notes), notes)


class WindowTests(Case):
    """Rings either side of the lowest frequency that each plateau's window reads."""

    def read(self, plateau, frequency, ring_start=RING_START):
        frequencies = list(FREQUENCIES)
        frequencies[plateau] = frequency
        values, _, notes = self.post((21.5, 22.5, 23.5), frequencies=frequencies, ring_start=ring_start)
        name = supply.PLATEAUS[plateau][0]
        read = values[f"fa_{name}_mhz"] * 1e6
        self.report(f"ring A at {frequency / 1e6:.5f} MHz on {name} reads {read / 1e6:.6g} MHz")
        return read, notes

    def test_windows_of_the_deck(self):
        windows = supply.windows()
        needed = supply.SETTLE + supply.PERIODS + 1
        self.assertEqual([name for name, _ in windows], [name for name, *_ in supply.PLATEAUS])
        self.assertEqual(windows[0][1], channel_post.Window(channel_post.EN_RISE + channel_post.START,
                                                            EDGES[0], needed - 1))
        self.assertEqual(windows[1][1], channel_post.Window(EDGES[0] + RAMP, EDGES[1], needed))
        self.assertEqual(windows[2][1], channel_post.Window(EDGES[1] + RAMP, 6.35e-6, needed))
        for name, window in windows:
            self.report(f"fa_{name}: {window.note()}")
            self.assertLessEqual(window.lowest, channel_post.SLOWEST)
            self.assertGreaterEqual(window.spare(channel_post.SLOWEST), 1.0)

    def test_start_window_reads_a_ring_just_above_its_lowest_frequency(self):
        window = supply.windows()[0][1]
        frequency = window.lowest * 1.02
        read, notes = self.read(0, frequency, channel_post.START)
        self.assertLess(abs(read / frequency - 1), 1e-5)
        self.assertIn(f"fa_m20: {window.note()}", notes)

    def test_start_window_reads_zero_just_below_its_lowest_frequency(self):
        window = supply.windows()[0][1]
        read, notes = self.read(0, window.lowest * 0.98, channel_post.START)
        self.assertEqual(read, 0.0)
        self.assertTrue(any(note.startswith("idd_m20:") and "qualified crossings" in note for note in notes), notes)

    def test_plateau_windows_read_a_ring_just_above_their_lowest_frequency(self):
        for plateau in (1, 2):
            with self.subTest(plateau=plateau):
                name, window = supply.windows()[plateau]
                frequency = window.lowest * 1.02
                read, notes = self.read(plateau, frequency)
                self.assertLess(abs(read / frequency - 1), 1e-5)
                self.assertIn(f"fa_{name}: {window.note()}", notes)

    def test_plateau_windows_read_zero_just_below_their_lowest_frequency(self):
        for plateau in (1, 2):
            with self.subTest(plateau=plateau):
                name, window = supply.windows()[plateau]
                read, notes = self.read(plateau, window.lowest * 0.98)
                self.assertEqual(read, 0.0)
                self.assertTrue(any(note.startswith(f"idd_{name}:") and "qualified crossings" in note
                                    for note in notes), notes)

    def test_slowest_ring_is_read_on_every_plateau(self):
        values, _, _ = self.post((21.5, 22.5, 23.5), frequencies=(channel_post.SLOWEST,) * 3,
                                 ring_start=channel_post.START)
        for name, *_ in supply.PLATEAUS:
            read = values[f"fa_{name}_mhz"] * 1e6
            self.report(f"ring A at {channel_post.SLOWEST / 1e6:g} MHz on {name} reads {read / 1e6:.6g} MHz")
            self.assertLess(abs(read / channel_post.SLOWEST - 1), 1e-5)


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

    def test_plateaus_at_the_old_times(self):
        lines = self.lines(edges=(1.6e-6, 3.0e-6))
        self.check_fails(self.write(lines), "the input is not at -20 mV from 0 to 2.35 us")

    def test_input_without_the_last_plateau(self):
        # Hold the input at 0 mV after the second edge
        lines = self.lines(edges=(EDGES[0], supply.RUN_END + 1e-6))
        self.check_fails(self.write(lines), "the input is not at +20 mV from 4.36 to 6.35 us")

    def test_input_just_outside_its_tolerance(self):
        lines = self.lines(offset=1.1e-3)
        self.check_fails(self.write(lines), "the input is not at -20 mV from 0 to 2.35 us")

    def test_plateau_shorter_than_the_settling_time(self):
        # Raise EN at 1.8605 us, 0.4895 us before the first plateau ends
        lines = self.lines(stopped=(0,), en=late_rise(1.86e-6))
        self.check_fails(self.write(lines), "shorter than the 0.5 us settling time")

    def test_en_starting_low(self):
        # The old schedule, EN low at the operating point and rising at 0.02 us
        en = ((0.0, 0.0), (0.02e-6, 0.0), (0.021e-6, SUPPLY), (6.35e-6, SUPPLY), (6.351e-6, 0.0))
        self.check_fails(self.write(self.lines(en=en)), "so the run does not start from the running bias")

    def test_en_never_switches(self):
        self.check_fails(self.write(self.lines(en=((0.0, SUPPLY), (1.0, SUPPLY)))), "EN does not switch")

    def test_en_never_rises(self):
        lines = self.lines(en=EN_POINTS[:4])
        self.check_fails(self.write(lines), "EN does not rise after its pulse")

    def test_en_rises_after_the_first_plateau(self):
        lines = self.lines(en=late_rise(3e-6))
        self.check_fails(self.write(lines), "after the -20 mV plateau ends at 2.35 us")

    def test_en_never_falls_after_the_plateaus(self):
        lines = self.lines(en=EN_POINTS[:5])
        self.check_fails(self.write(lines), "EN does not fall after the plateaus")

    def test_en_falls_just_before_the_last_plateau_ends(self):
        lines = self.lines(en=en_points((6.349e-6, SUPPLY), (6.35e-6, 0.0)))
        self.check_fails(self.write(lines), "before the +20 mV plateau ends at 6.35 us")

    def test_en_rising_inside_the_disabled_window(self):
        lines = self.lines(en=EN_POINTS + ((6.7495e-6, 0.0), (6.7505e-6, SUPPLY)))
        self.check_fails(self.write(lines), "EN rises again at 6.75 us, before the disabled window ends")

    def test_en_rising_just_before_the_window_ends(self):
        lines = self.lines(en=EN_POINTS + ((6.8485e-6, 0.0), (6.8495e-6, SUPPLY)))
        self.check_fails(self.write(lines), "EN rises again at 6.849 us, before the disabled window ends")

    def test_run_ending_before_the_disabled_window_ends(self):
        # Lower EN 15 ns later, so the window ends 5.5 ns after the run
        lines = self.lines(en=en_points((6.365e-6, SUPPLY), (6.366e-6, 0.0)))
        self.check_fails(self.write(lines), "the run ends at 6.86 us, before the disabled window ends at 6.86")


class DeckTests(Case):
    """The post reads exactly what the deck writes."""

    def test_deck_matches_the_post(self):
        text = DECK.read_text()
        tran = re.search(r"^tran\s+(\S+)\s+(\S+)\s+0\s+(\S+)$", text, re.M)
        wrdata = re.search(r"^wrdata\s+supply\.txt\s+(.*)$", text, re.M)
        self.report(f"tran {tran.groups()}, wrdata {wrdata.group(1)}")
        self.assertEqual((tran.group(1), tran.group(3)), ("1n", "1n"))
        self.assertAlmostEqual(float(tran.group(2).rstrip("u")) * 1e-6, supply.RUN_END, delta=1e-15)
        self.assertEqual(tuple(wrdata.group(1).split()), supply.VECTORS)
        self.assertIn("set num_threads=1", text)

    def test_deck_plateaus(self):
        inp, inn = deck_points("vinp"), deck_points("vinn")
        self.assertEqual([t for t, _ in inp], [t for t, _ in inn])
        levels = [round(p - n, 9) for (_, p), (_, n) in zip(inp, inn)]
        self.report(f"differential input at {[round(t * 1e6, 6) for t, _ in inp]} us: {levels}")

        # Pair the points that hold a level, the last one to the end of the run
        held = list(zip([t for t, _ in inp], levels)) + [(supply.RUN_END, levels[-1])]
        plateaus = [(level, start, stop) for (start, level), (stop, following) in zip(held, held[1:])
                    if level == following]
        self.assertEqual([level for level, _, _ in plateaus], [level for _, level, _, _ in supply.PLATEAUS])
        for (level, start, stop), (name, _, begin, end) in zip(plateaus, supply.PLATEAUS):
            self.assertAlmostEqual(start, begin, delta=1e-15, msg=name)
            self.assertGreaterEqual(stop, end * (1 - 1e-12), name)
        for (_, _, stop), (_, _, _, end) in zip(plateaus[:-1], supply.PLATEAUS[:-1]):
            self.assertAlmostEqual(stop, end, delta=1e-15)

    def test_deck_enable(self):
        text = DECK.read_text()
        line = re.search(r"^ven\s+en\s+0\s+(pwl\(.*\))$", text, re.M).group(1)
        self.report(f"ven en 0 {line}")

        # Start from the running bias and lower EN once more after the last plateau
        self.assertTrue(line.startswith(channel_post.EN_PWL[:-1] + " "), line)
        points = deck_points("ven")
        edges = crossings(points)
        self.assertEqual([direction for _, direction in edges], [-1, 1, -1])
        self.assertAlmostEqual(edges[1][0], channel_post.EN_RISE, delta=1e-15)
        fall = edges[2][0]
        self.assertGreaterEqual(fall, supply.PLATEAUS[-1][3])
        self.assertLessEqual(fall + supply.DISABLED_SETTLE + supply.DISABLED_SPAN, supply.RUN_END)


if __name__ == "__main__":
    unittest.main()
