"""Tuning bench tests"""

import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "tuning.py"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import tuning
import tuning_decks
from frequency import MeasurementError
from progress import ProgressCase
import wrdata

# The short form's inputs in volts
INPUTS = [-0.020, -0.015, -0.010, -0.005, 0.0, 0.005, 0.010, 0.015, 0.020]

# f = F0 (1 + B x + C x^2) with x in volts: +/-8% over +/-20 mV
F0 = 5.5e6
B = 4.0

# Hand calculation for a parabola on these nine inputs. The least-squares line
# of c x^2 on inputs symmetric about 0 is flat at c mean(x^2), with mean(x^2)
# = 25e-6 (2 (16 + 9 + 4 + 1) / 9) = 166.67e-6 V^2. The largest deviation is at
# +/-20 mV, c (400e-6 - 166.67e-6) = c 233.33e-6, and the line's span is
# b 0.040. For c / b = 10 per volt this is 233.33e-5 / 0.040 = 5.8333%.
PARABOLA_C_OVER_B = 10.0
PARABOLA_PCT = 100 * 7 / 120

# Made-up runs on a 1 ns grid
STEP = 1e-9
COMMON_MODE = 1.65
SWING = 1.2


def curve(c_over_b, sign=1):
    """Frequencies of a ring at INPUTS with curvature c_over_b; sign -1 tunes downwards."""
    return [F0 * (1 + sign * B * x + B * c_over_b * x * x) for x in INPUTS]


def made_up_run(frequencies_a, frequencies_b, form="tuning", drop=None, stopped=None):
    """Return times and columns of a tuning run on the form's schedule.

    Each ring runs as a sine at its plateau's frequency, phase continuous; the
    lead-in plateau takes the first plateau's frequency. drop leaves one
    measured level out of the input (it stays at the lead-in level instead),
    and stopped = (ring, index) holds that ring flat at 1 mV on that plateau.
    """
    schedule = tuning_decks.schedule(form)
    end = tuning_decks.run_end(form)
    count = int(round(end / STEP)) + 1
    times = [index * STEP for index in range(count)]
    columns = {name: [] for name in tuning.VECTORS}
    phases = {"A": 0.0, "B": 0.0}
    plateau = 0
    for time in times:
        while plateau + 1 < len(schedule) and time >= schedule[plateau + 1][1]:
            plateau += 1
        measured = max(plateau - 1, 0)
        level = schedule[plateau][0]
        if drop is not None and plateau - 1 == drop:
            level = schedule[0][0]
        columns["v(inp)"].append(COMMON_MODE + level / 2)
        columns["v(inn)"].append(COMMON_MODE - level / 2)
        for ring, frequencies in (("A", frequencies_a), ("B", frequencies_b)):
            phases[ring] += 2 * math.pi * frequencies[measured] * STEP
            vd = SWING * math.sin(phases[ring])
            if stopped == (ring, measured) and plateau >= 1:
                vd = 1e-3
            name = "a" if ring == "A" else "b"
            columns[f"v(out{name}_p)"].append(COMMON_MODE + vd / 2)
            columns[f"v(out{name}_n)"].append(COMMON_MODE - vd / 2)
    return times, columns


def write_run(folder, times, columns, name="tuning.txt", names=tuning.VECTORS):
    path = Path(folder) / name
    lines = wrdata.wrdata_lines(times, [columns[vector] for vector in names], ("time",) + tuple(names))
    path.write_text("\n".join(lines) + "\n")
    return path


def run_post(path, *options):
    return subprocess.run([sys.executable, str(POST), str(path), *options], capture_output=True, text=True)


def printed(output, name):
    """Values printed under name, in order."""
    values = []
    for line in output.splitlines():
        parts = line.split(" = ")
        if len(parts) == 2 and parts[0] == name:
            values.append(float(parts[1]))
    return values


class LineTests(ProgressCase):
    def test_straight_line_reads_zero(self):
        values = curve(0.0)
        self.report(f"nine points on a line from {values[0]:.0f} to {values[-1]:.0f} Hz")
        self.assertAlmostEqual(tuning.nonlinearity_pct(INPUTS, values), 0.0, places=9)

    def test_parabola_reads_its_hand_calculated_figure(self):
        value = tuning.nonlinearity_pct(INPUTS, curve(PARABOLA_C_OVER_B))
        self.report(f"parabola with c/b = {PARABOLA_C_OVER_B:g}/V: {value:.6f}% against {PARABOLA_PCT:.6f}% by hand")
        self.assertAlmostEqual(value, PARABOLA_PCT, places=6)

    def test_falling_curve_reads_the_same_share(self):
        rising = tuning.nonlinearity_pct(INPUTS, curve(PARABOLA_C_OVER_B))
        falling = tuning.nonlinearity_pct(INPUTS, curve(-PARABOLA_C_OVER_B, sign=-1))
        self.report(f"rising {rising:.6f}%, falling {falling:.6f}%")
        self.assertAlmostEqual(rising, falling, places=9)

    def test_parabolas_either_side_of_the_row(self):
        # The figure scales with c/b, so c/b for 1% is 10 / 5.8333 per volt
        for share, above in ((0.99, False), (1.01, True)):
            c_over_b = PARABOLA_C_OVER_B / PARABOLA_PCT * share
            value = tuning.nonlinearity_pct(INPUTS, curve(c_over_b))
            self.report(f"c/b = {c_over_b:.5f}/V reads {value:.5f}%")
            self.assertEqual(value > 1.0, above)

    def test_flat_line_fails(self):
        self.report("nine equal frequencies")
        with self.assertRaises(MeasurementError):
            tuning.nonlinearity_pct(INPUTS, [F0] * len(INPUTS))

    def test_too_few_or_unequal_points_fail(self):
        for inputs, values in ((INPUTS[:2], curve(0.0)[:2]), (INPUTS, curve(0.0)[:8]),
                               ([0.0, 0.0, 0.01], [1.0, 2.0, 3.0]), (INPUTS, curve(0.0)[:8] + [float("nan")])):
            self.report(f"{len(inputs)} inputs, {len(values)} values")
            with self.assertRaises(MeasurementError):
                tuning.nonlinearity_pct(inputs, values)


class WorstTests(ProgressCase):
    def test_largest_first(self):
        picked = tuning.worst([("A", 0.9), ("B", 0.2), ("A-B", 0.1)])
        self.report(f"picked {picked}")
        self.assertEqual(picked, ("A", 0.9))

    def test_largest_last(self):
        picked = tuning.worst([("A", 0.1), ("B", 0.2), ("A-B", 0.9)])
        self.report(f"picked {picked}")
        self.assertEqual(picked, ("A-B", 0.9))

    def test_nothing_to_pick_fails(self):
        with self.assertRaises(MeasurementError):
            tuning.worst([])


class DeckTests(ProgressCase):
    def test_decks_are_what_the_generator_writes(self):
        self.report("benches/tuning_decks.py --check")
        run = subprocess.run([sys.executable, str(ROOT / "benches" / "tuning_decks.py"), "--check"],
                             capture_output=True, text=True)
        self.assertEqual(run.returncode, 0, run.stdout + run.stderr)

    def test_schedule_holds_each_level_once(self):
        for form in tuning_decks.FORMS:
            plateaus = tuning_decks.schedule(form)
            levels = [level for level, _, _ in plateaus]
            self.report(f"{form}: {len(levels)} plateaus, {len(tuning_decks.levels(form))} measured")
            self.assertEqual(len(set(levels)), len(levels))
            self.assertEqual(levels[1:], tuning_decks.levels(form))
            self.assertEqual(len(tuning_decks.levels(form)), {"tuning": 9, "tuning_long": 41, "tuning_settled": 9}[form])
            for (_, _, stop), (_, start, _) in zip(plateaus, plateaus[1:]):
                self.assertAlmostEqual(start - stop, tuning_decks.RAMP)


class WindowTests(ProgressCase):
    """Ring A at steady frequencies either side of the shortest plateau window's lowest frequency."""

    def read_ring_a(self, frequency):
        """Read ring A rising 1% over the inputs from frequency at -20 mV, ring B at F0."""
        frequencies = [frequency * (1 + 0.25 * (x - INPUTS[0])) for x in INPUTS]
        times, columns = made_up_run(frequencies, [F0] * len(INPUTS))
        values, _ = tuning.figures(times, columns, INPUTS)
        readings = [value for name, value in values if name.startswith("fa_")]
        nonlinearity = dict(values)["nonlin_a_pct"]
        return readings, nonlinearity

    def shortest(self):
        return min(tuning.windows("tuning"), key=lambda window: window.end - window.begin)

    def test_windows_read_the_slowest_ring_with_a_period_to_spare(self):
        window = self.shortest()
        self.report(f"shortest window {window.note()}")
        self.assertGreaterEqual(window.spare(), 1.0)

    def test_just_above_the_lowest_frequency_is_read_on_every_plateau(self):
        frequency = self.shortest().lowest * 1.02
        readings, nonlinearity = self.read_ring_a(frequency)
        self.report(f"ring A at {frequency / 1e6:.4f} MHz reads {min(readings):.4f} to {max(readings):.4f} MHz")
        for reading, x in zip(readings, INPUTS):
            self.assertAlmostEqual(reading * 1e6 / (frequency * (1 + 0.25 * (x - INPUTS[0]))), 1.0, places=4)
        self.assertLess(nonlinearity, 0.01)

    def test_just_below_the_lowest_frequency_reads_zero(self):
        frequency = self.shortest().lowest * 0.98
        readings, nonlinearity = self.read_ring_a(frequency)
        self.report(f"ring A at {frequency / 1e6:.4f} MHz reads 0 on {readings.count(0.0)} of {len(readings)} plateaus")
        self.assertIn(0.0, readings)
        self.assertEqual(nonlinearity, tuning.FAILED_NONLINEARITY)

    def test_a_period_below_reads_zero_on_every_plateau(self):
        window = self.shortest()
        frequency = (window.periods - 1) / (window.end - window.begin) * 0.98
        readings, nonlinearity = self.read_ring_a(frequency)
        self.report(f"ring A at {frequency / 1e6:.4f} MHz reads 0 on {readings.count(0.0)} of {len(readings)} plateaus")
        self.assertEqual(readings, [0.0] * len(readings))
        self.assertEqual(nonlinearity, tuning.FAILED_NONLINEARITY)


class RunTests(ProgressCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_curved_ring_a_is_the_worst(self):
        times, columns = made_up_run(curve(PARABOLA_C_OVER_B), curve(0.0, sign=-1))
        run = run_post(write_run(self.folder.name, times, columns))
        self.assertEqual(run.returncode, 0, run.stderr)
        values = printed(run.stdout, "nonlin_pct")
        self.report(f"nonlin_pct {values}")
        self.assertEqual(len(values), 3)
        self.assertAlmostEqual(values[0], PARABOLA_PCT, delta=0.01)
        self.assertLess(values[1], 0.01)
        self.assertIn("nonlin worst: A at", run.stdout)
        # The difference of a curved and a straight ring is curved by the same c over twice the slope
        self.assertAlmostEqual(values[2], PARABOLA_PCT / 2, delta=0.01)
        self.assertAlmostEqual(printed(run.stdout, "fa_p20_mhz")[0], curve(PARABOLA_C_OVER_B)[-1] / 1e6, places=4)

    def test_curved_ring_b_is_the_worst(self):
        times, columns = made_up_run(curve(0.0), curve(PARABOLA_C_OVER_B, sign=-1))
        run = run_post(write_run(self.folder.name, times, columns))
        self.assertEqual(run.returncode, 0, run.stderr)
        values = printed(run.stdout, "nonlin_pct")
        self.report(f"nonlin_pct {values}")
        self.assertLess(values[0], 0.01)
        self.assertAlmostEqual(values[1], PARABOLA_PCT, delta=0.01)
        self.assertIn("nonlin worst: B at", run.stdout)

    def test_equal_curvature_cancels_in_the_difference(self):
        times, columns = made_up_run(curve(PARABOLA_C_OVER_B), curve(PARABOLA_C_OVER_B, sign=-1))
        run = run_post(write_run(self.folder.name, times, columns))
        self.assertEqual(run.returncode, 0, run.stderr)
        values = printed(run.stdout, "nonlin_pct")
        self.report(f"nonlin_pct {values}")
        self.assertLess(values[2], 0.01)

    def test_stopped_ring_on_one_plateau_reads_the_failing_value(self):
        times, columns = made_up_run(curve(0.0), curve(0.0, sign=-1), stopped=("B", 4))
        run = run_post(write_run(self.folder.name, times, columns))
        self.assertEqual(run.returncode, 0, run.stderr)
        values = printed(run.stdout, "nonlin_pct")
        self.report(f"nonlin_pct {values}")
        self.assertEqual(values[1:], [tuning.FAILED_NONLINEARITY] * 2)
        self.assertLess(values[0], 0.01)
        self.assertEqual(printed(run.stdout, "fb_0_mhz"), [0.0])

    def test_settled_form_reads_its_own_schedule(self):
        times, columns = made_up_run(curve(PARABOLA_C_OVER_B), curve(0.0, sign=-1), form="tuning_settled")
        run = run_post(write_run(self.folder.name, times, columns, name="tuning_settled.txt"), "--form", "tuning_settled")
        self.assertEqual(run.returncode, 0, run.stderr)
        values = printed(run.stdout, "nonlin_pct")
        self.report(f"nonlin_pct {values}")
        self.assertAlmostEqual(values[0], PARABOLA_PCT, delta=0.01)

    def test_missing_plateau_fails(self):
        times, columns = made_up_run(curve(0.0), curve(0.0, sign=-1), drop=8)
        run = run_post(write_run(self.folder.name, times, columns))
        self.report(f"exit {run.returncode}: {run.stderr.strip()}")
        self.assertEqual(run.returncode, 1)
        self.assertIn("no plateau at +20 mV", run.stderr)
        self.assertNotIn("nonlin_pct", run.stdout)

    def test_garbled_line_fails(self):
        times, columns = made_up_run(curve(0.0), curve(0.0, sign=-1))
        path = write_run(self.folder.name, times, columns)
        lines = path.read_text().splitlines()
        lines[5000] = lines[5000].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
        run = run_post(path)
        self.report(f"exit {run.returncode}: {run.stderr.strip()}")
        self.assertEqual(run.returncode, 1)
        self.assertNotIn("nonlin_pct", run.stdout)

    def test_short_run_fails(self):
        times, columns = made_up_run(curve(0.0), curve(0.0, sign=-1))
        cut = len(times) - 2000
        run = run_post(write_run(self.folder.name, times[:cut], {name: values[:cut] for name, values in columns.items()}))
        self.report(f"exit {run.returncode}: {run.stderr.strip()}")
        self.assertEqual(run.returncode, 1)

    def test_wrong_vectors_fail(self):
        times, columns = made_up_run(curve(0.0), curve(0.0, sign=-1))
        names = ("v(outa_p)", "v(outa_n)", "v(outb_p)", "v(outb_n)", "v(inn)", "v(inp)")
        run = run_post(write_run(self.folder.name, times, columns, names=names))
        self.report(f"exit {run.returncode}: {run.stderr.strip()}")
        self.assertEqual(run.returncode, 1)

    def test_missing_file_fails(self):
        run = run_post(Path(self.folder.name) / "nothing.txt")
        self.report(f"exit {run.returncode}: {run.stderr.strip()}")
        self.assertEqual(run.returncode, 1)


if __name__ == "__main__":
    unittest.main()
