"""Frequency detector tests"""

import math
import os
import random
import shutil
import subprocess
import sys
import tempfile
import time
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DETECTOR = ROOT / "benches" / "frequency.py"
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import frequency
from progress import ProgressCase

STEP = 0.5e-9
FLOOR = 0.5

# The probe ring swings about 1.09 V differential peak-to-peak at tt. A designed
# swing of 1.0 V is assumed, so the floor is 0.5 V. Ten settling periods (about
# 1.3 us) pass the start, by which time the swing is within 0.1% of its final
# value, and twenty measured periods end near 4.2 us of the 6 us run.
DESIGNED_SWING = 1.0
SETTLE = 10
PERIODS = 20


# Generated waveforms

def sine(frequency_hz, peak_to_peak, duration, phase=0.0, step=STEP):
    count = int(round(duration / step)) + 1
    times = [index * step for index in range(count)]
    vd = [peak_to_peak / 2 * math.sin(2 * math.pi * frequency_hz * t + phase) for t in times]
    return times, vd


def cycles(shape, step=STEP):
    """Join whole sine cycles, each given as (period, peak-to-peak).

    Cycle k rises through zero at starts[k], so starts holds the exact crossings.
    """
    starts = [0.0]
    for period, _ in shape:
        starts.append(starts[-1] + period)
    times = []
    vd = []
    cycle = 0
    for index in range(int(starts[-1] / step) + 1):
        t = index * step
        while cycle < len(shape) - 1 and t >= starts[cycle + 1]:
            cycle += 1
        period, peak_to_peak = shape[cycle]
        times.append(t)
        vd.append(peak_to_peak / 2 * math.sin(2 * math.pi * (t - starts[cycle]) / period))
    return times, vd, starts


def noise(count, sigma, seed):
    generator = random.Random(seed)
    return [generator.gauss(0.0, sigma) for _ in range(count)]


def bare_rising_crossings(vd):
    return sum(1 for before, after in zip(vd, vd[1:]) if before <= 0 < after)


def write_wrdata(path, times, columns, names=None):
    with open(path, "w") as stream:
        if names:
            stream.write(" ".join(f"{name:<15}" for name in names) + " \n")
        for row in zip(times, *columns):
            stream.write(" ".join(f"{value: .8e}" for value in row) + " \n")


def read_and_measure(path, **options):
    times, vd = frequency.read_wrdata(path, **options)
    return frequency.measure(times, vd, FLOOR, SETTLE, PERIODS)


def run_command(*arguments):
    return subprocess.run([sys.executable, str(DETECTOR), *map(str, arguments)],
                          capture_output=True, text=True)


def figures(output):
    values = {}
    for line in output.splitlines():
        name, equals, number = line.partition(" = ")
        if equals:
            values[name.strip()] = float(number)
    return values


Case = ProgressCase


class SineTests(Case):

    def test_sine_7_8_mhz(self):
        times, vd = sine(7.8e6, 1.0, 6e-6)
        result = frequency.measure(times, vd, FLOOR, SETTLE, PERIODS)
        self.report(f"7.8 MHz sine reads {result.frequency / 1e6:.6f} MHz, swing {result.swing:.5f} V")
        self.assertLess(abs(result.frequency / 7.8e6 - 1), 1e-4)
        self.assertAlmostEqual(result.swing, 1.0, delta=1e-3)
        self.assertEqual((result.found, result.needed), (31, 31))

    def test_sine_11_3_mhz_with_phase(self):
        times, vd = sine(11.3e6, 0.8, 6e-6, phase=2.0)
        result = frequency.measure(times, vd, 0.4, 5, 40)
        self.report(f"11.3 MHz sine reads {result.frequency / 1e6:.6f} MHz, swing {result.swing:.5f} V")
        self.assertLess(abs(result.frequency / 11.3e6 - 1), 1e-4)
        self.assertAlmostEqual(result.swing, 0.8, delta=1e-3)

    def test_growing_swing_is_not_biased_by_the_band(self):
        times, vd, starts = cycles([(128e-9, 0.6 + 0.04 * k) for k in range(24)])
        result = frequency.measure(times, vd, FLOOR, 1, 20)

        # Time the same crossings where they pass +floor/2 instead
        crossings, found = frequency.qualified_crossings(times, vd, FLOOR)
        passes = []
        for _, index in crossings[1:22]:
            while vd[index] <= FLOOR / 2:
                index += 1
            before, after = vd[index - 1], vd[index]
            fraction = (FLOOR / 2 - before) / (after - before)
            passes.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
        band_reading = 20 / (passes[-1] - passes[0])

        self.report(f"swing growing from 0.68 to 1.44 V at 7.8125 MHz reads "
                    f"{result.frequency / 1e6:.6f} MHz, band crossings would read {band_reading / 1e6:.6f} MHz")
        self.assertLess(abs(result.frequency * 128e-9 - 1), 1e-6)
        self.assertGreater(abs(band_reading * 128e-9 - 1), 1e-3)


# Swings out of order, so a period measured into its neighbour reads a different swing
SWINGS = [0.8 + 0.06 * ((5 * k) % 12) for k in range(12)]


class WindowTests(Case):
    """Every period and swing differs, so a window one crossing off reads a different value."""

    def check_windows(self, shape):
        times, vd, starts = cycles(shape)
        for settle in range(1, 5):
            for periods in range(1, 6):
                with self.subTest(settle=settle, periods=periods):
                    result = frequency.measure(times, vd, FLOOR, settle, periods)

                    # Cycle 0 arms the band, so qualified crossing j is at starts[j + 1]
                    first = settle + 1
                    expected = periods / (starts[first + periods] - starts[first])
                    swing = sum(pp for _, pp in shape[first:first + periods]) / periods
                    self.assertLess(abs(result.frequency / expected - 1), 1e-6)
                    self.assertAlmostEqual(result.swing, swing, delta=1e-3)

    def test_periods_growing(self):
        self.check_windows([(100e-9 + 3e-9 * k, SWINGS[k]) for k in range(12)])

    def test_periods_shrinking(self):
        self.check_windows([(133e-9 - 3e-9 * k, SWINGS[k]) for k in range(12)])


class FloorTests(Case):
    """Floor 0.5 V, so the band is +/-0.25 V.

    Cycles of 0.4995 and 0.5005 V peak-to-peak sit just either side of it.
    """

    BELOW = FLOOR * 0.999
    ABOVE = FLOOR * 1.001

    def test_swing_just_above_floor_counts(self):
        times, vd, starts = cycles([(128e-9, self.ABOVE)] * 40)
        result = frequency.measure(times, vd, FLOOR, SETTLE, PERIODS)
        self.assertLess(abs(result.frequency * 128e-9 - 1), 1e-6)
        self.assertAlmostEqual(result.swing, self.ABOVE, delta=1e-4)

    def test_swing_just_below_floor_reads_zero(self):
        times, vd, starts = cycles([(128e-9, self.BELOW)] * 40)
        result = frequency.measure(times, vd, FLOOR, SETTLE, PERIODS)
        self.report(result.note)
        self.assertEqual((result.frequency, result.swing, result.found), (0.0, 0.0, 0))
        self.assertIn("found 0 of 31 needed", result.note)

    def test_small_start_then_big_counts_only_big(self):
        shape = [(100e-9, self.BELOW)] * 10 + [(130e-9, self.ABOVE)] * 30
        times, vd, starts = cycles(shape)

        # Cycle 10 arms the band, so cycles 11 to 39 give 29 crossings
        result = frequency.measure(times, vd, FLOOR, 1, 27)
        self.assertLess(abs(result.frequency * 130e-9 - 1), 1e-6)
        result = frequency.measure(times, vd, FLOOR, 1, 28)
        self.report(result.note)
        self.assertEqual((result.frequency, result.found), (0.0, 29))

    def test_big_then_decay_stops_counting(self):
        shape = [(130e-9, self.ABOVE)] * 30 + [(100e-9, self.BELOW)] * 10
        times, vd, starts = cycles(shape)

        # Cycles 1 to 29 give 29 crossings and the small cycles none
        result = frequency.measure(times, vd, FLOOR, 1, 27)
        self.assertLess(abs(result.frequency * 130e-9 - 1), 1e-6)
        result = frequency.measure(times, vd, FLOOR, 1, 28)
        self.report(result.note)
        self.assertEqual((result.frequency, result.found), (0.0, 29))

    def test_small_gap_restarts_the_run(self):
        gap = [(100e-9, self.BELOW)] * 4

        # Short run first, so the long run after the gap is measured
        times, vd, starts = cycles([(110e-9, 1.0)] * 8 + gap + [(130e-9, 1.0)] * 30)
        result = frequency.measure(times, vd, FLOOR, 2, 20)
        self.assertLess(abs(result.frequency * 130e-9 - 1), 1e-6)
        result = frequency.measure(times, vd, FLOOR, 10, 20)
        self.report(result.note)
        self.assertEqual((result.frequency, result.found), (0.0, 30))

        # Long run first, so it is measured before the gap
        times, vd, starts = cycles([(130e-9, 1.0)] * 30 + gap + [(110e-9, 1.0)] * 8)
        result = frequency.measure(times, vd, FLOOR, 2, 20)
        self.assertLess(abs(result.frequency * 130e-9 - 1), 1e-6)
        result = frequency.measure(times, vd, FLOOR, 10, 20)
        self.assertEqual((result.frequency, result.found), (0.0, 29))


class CountTests(Case):

    def test_exactly_enough_crossings(self):
        # Cycles 1 to 31 give exactly the 31 crossings that settle 10 and 20 periods need
        times, vd, starts = cycles([(128e-9, 1.0)] * 32)
        result = frequency.measure(times, vd, FLOOR, SETTLE, PERIODS)
        self.assertLess(abs(result.frequency * 128e-9 - 1), 1e-6)
        self.assertEqual((result.found, result.needed), (31, 31))

    def test_one_crossing_short_reads_zero(self):
        times, vd, starts = cycles([(128e-9, 1.0)] * 31)
        result = frequency.measure(times, vd, FLOOR, SETTLE, PERIODS)
        self.report(result.note)
        self.assertEqual((result.frequency, result.swing), (0.0, 0.0))
        self.assertEqual(result.note, "qualified crossings found 30 of 31 needed")


class StoppedTests(Case):

    def test_flat_line_with_solver_noise_reads_zero(self):
        times = [index * STEP for index in range(12001)]
        vd = noise(len(times), 1e-6, seed=1)
        result = frequency.measure(times, vd, FLOOR, SETTLE, PERIODS)
        bare = bare_rising_crossings(vd)
        self.report(f"1 uV noise: {bare} bare rising zero crossings "
                    f"({bare / (times[-1] - times[0]) / 1e6:.0f} MHz), detector {result.note}")
        self.assertGreater(bare, 1000)
        self.assertEqual((result.frequency, result.found), (0.0, 0))

    def test_latched_ring_with_microvolt_swing_reads_zero(self):
        times, vd = sine(7.8e6, 6e-6, 6e-6)
        vd = [value + 1e-3 + extra for value, extra in zip(vd, noise(len(vd), 1e-6, seed=2))]
        result = frequency.measure(times, vd, FLOOR, SETTLE, PERIODS)
        self.assertEqual((result.frequency, result.found), (0.0, 0))


class InputErrorTests(Case):

    def test_bad_parameters_raise(self):
        times, vd = sine(7.8e6, 1.0, 6e-6)
        for floor, settle, periods in [
            (0, SETTLE, PERIODS), (-0.2, SETTLE, PERIODS), (math.nan, SETTLE, PERIODS),
            (math.inf, SETTLE, PERIODS), ("0.5", SETTLE, PERIODS),
            (FLOOR, 0, PERIODS), (FLOOR, -1, PERIODS), (FLOOR, 2.5, PERIODS), (FLOOR, True, PERIODS),
            (FLOOR, SETTLE, 0), (FLOOR, SETTLE, -20),
        ]:
            with self.subTest(floor=floor, settle=settle, periods=periods):
                with self.assertRaises(frequency.MeasurementError):
                    frequency.measure(times, vd, floor, settle, periods)

    def test_bad_samples_raise(self):
        times, vd = sine(7.8e6, 1.0, 6e-6)
        repeated = times[:100] + [times[99]] + times[101:]
        falling = times[:100] + [times[98]] + times[101:]
        for label, sample_times, values in [
            ("repeated time", repeated, vd),
            ("falling time", falling, vd),
            ("nan voltage", times, vd[:50] + [math.nan] + vd[51:]),
            ("infinite time", times[:-1] + [math.inf], vd),
            ("unequal lengths", times, vd[:-1]),
            ("one sample", times[:1], vd[:1]),
            ("no samples", [], []),
        ]:
            with self.subTest(label):
                with self.assertRaises(frequency.MeasurementError):
                    frequency.measure(sample_times, values, FLOOR, SETTLE, PERIODS)

    def test_bad_files_raise(self):
        with tempfile.TemporaryDirectory() as folder:
            cases = self.write_bad_files(Path(folder))
            for label, path, options in cases:
                with self.subTest(label):
                    with self.assertRaises(frequency.MeasurementError):
                        read_and_measure(path, **options)

    def test_bad_files_fail_the_command(self):
        with tempfile.TemporaryDirectory() as folder:
            cases = self.write_bad_files(Path(folder))
            good = Path(folder) / "good.txt"
            times, vd = sine(7.8e6, 1.0, 6e-6)
            write_wrdata(good, times, [vd])
            cases += [
                ("negative floor", good, {"floor": -0.5}),
                ("zero floor", good, {"floor": 0}),
                ("zero settle", good, {"settle": 0}),
                ("zero periods", good, {"periods": 0}),
                ("fractional periods", good, {"periods": 2.5}),
                ("column zero", good, {"pcol": 0}),
            ]
            for label, path, options in cases:
                with self.subTest(label):
                    settings = {"floor": FLOOR, "settle": SETTLE, "periods": PERIODS}
                    settings.update(options)
                    arguments = [path]
                    for key, value in settings.items():
                        arguments += [f"--{key}", value]
                    result = run_command(*arguments)
                    self.assertNotEqual(result.returncode, 0)
                    self.assertIn("error", result.stderr)
                    self.assertNotIn("_mhz", result.stdout)

    def write_bad_files(self, folder):
        times, vd = sine(7.8e6, 1.0, 6e-6)
        names = ["time", "v(a4p)", "v(a4n)"]
        p = [1.65 + value / 2 for value in vd]
        n = [1.65 - value / 2 for value in vd]

        # Write each fault into an otherwise good file
        empty = folder / "empty.txt"
        empty.write_text("")
        header_only = folder / "header_only.txt"
        header_only.write_text("time v(a4p) v(a4n)\n")
        garbled = folder / "garbled.txt"
        write_wrdata(garbled, times, [p, n], names)
        lines = garbled.read_text().splitlines()
        lines[500] = lines[500][:20] + "x" + lines[500][21:]
        garbled.write_text("\n".join(lines) + "\n")
        one_column = folder / "one_column.txt"
        one_column.write_text("".join(f"{t:.8e}\n" for t in times))
        ragged = folder / "ragged.txt"
        write_wrdata(ragged, times, [p, n])
        lines = ragged.read_text().splitlines()
        lines[300] = " ".join(lines[300].split()[:2])
        ragged.write_text("\n".join(lines) + "\n")
        short_header = folder / "short_header.txt"
        write_wrdata(short_header, times, [p, n], names[:2])
        with_nan = folder / "with_nan.txt"
        write_wrdata(with_nan, times, [vd[:400] + [math.nan] + vd[401:]])
        backwards = folder / "backwards.txt"
        write_wrdata(backwards, times[:400] + [times[398]] + times[401:], [vd])
        good = folder / "two_nodes.txt"
        write_wrdata(good, times, [p, n], names)

        return [
            ("missing file", folder / "nothing_here.txt", {}),
            ("empty file", empty, {}),
            ("header only", header_only, {}),
            ("garbled line", garbled, {"pcol": 1, "ncol": 2}),
            ("one column", one_column, {}),
            ("ragged line", ragged, {"pcol": 1, "ncol": 2}),
            ("header of other width", short_header, {"pcol": 1, "ncol": 2}),
            ("nan sample", with_nan, {}),
            ("time going back", backwards, {}),
            ("column past the last", good, {"pcol": 1, "ncol": 3}),
        ]


class CommandTests(Case):

    def test_two_node_file_with_header(self):
        times, vd = sine(7.8e6, 1.0, 6e-6)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "ring.txt"
            write_wrdata(path, times, [[1.65 + v / 2 for v in vd], [1.65 - v / 2 for v in vd]],
                         ["time", "v(a4p)", "v(a4n)"])
            result = run_command(path, "--floor", FLOOR, "--settle", SETTLE, "--periods", PERIODS,
                                 "--pcol", 1, "--ncol", 2, "--name", "f_a")
        self.assertEqual(result.returncode, 0, result.stderr)
        values = figures(result.stdout)
        self.assertEqual(sorted(values), ["f_a_mhz", "f_a_swing_v"])
        self.assertLess(abs(values["f_a_mhz"] / 7.8 - 1), 1e-4)
        self.assertAlmostEqual(values["f_a_swing_v"], 1.0, delta=1e-3)

    def test_difference_file_without_header(self):
        times, vd = sine(9.1e6, 0.7, 6e-6, phase=1.0)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "ring.txt"
            write_wrdata(path, times, [vd])
            result = run_command(path, "--floor", 0.35, "--settle", 3, "--periods", 30)
        self.assertEqual(result.returncode, 0, result.stderr)
        values = figures(result.stdout)
        self.assertLess(abs(values["f_mhz"] / 9.1 - 1), 1e-4)

    def test_flat_file_prints_zero_and_says_why(self):
        times = [index * STEP for index in range(12001)]
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "ring.txt"
            write_wrdata(path, times, [noise(len(times), 1e-6, seed=3)])
            result = run_command(path, "--floor", FLOOR, "--settle", SETTLE, "--periods", PERIODS,
                                 "--name", "f_b")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(figures(result.stdout), {"f_b_mhz": 0.0, "f_b_swing_v": 0.0})
        self.assertIn("f_b: qualified crossings found 0 of 31 needed", result.stdout)


class RingProbeTests(Case):
    """Short probe runs of the four-stage ring in ngspice, one thread each."""

    def simulate(self, deck):
        self.assertIsNotNone(shutil.which("ngspice"), "ngspice is not on PATH")
        pdk_root = os.environ.get("PDK_ROOT")
        self.assertTrue(pdk_root, "PDK_ROOT is not set")

        with tempfile.TemporaryDirectory() as folder:
            text = (CASES / deck).read_text().replace("@PDK_ROOT@", pdk_root)
            (Path(folder) / deck).write_text(text)

            # Simulate in the temporary folder
            started = time.monotonic()
            run = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
            elapsed = time.monotonic() - started
            self.report(f"ngspice {deck}: {elapsed:.1f} s")
            waveform = Path(folder) / "ring.txt"
            self.assertEqual(run.returncode, 0, run.stdout[-2000:] + run.stderr[-2000:])
            self.assertTrue(waveform.is_file(), run.stdout[-2000:] + run.stderr[-2000:])

            command = run_command(waveform, "--floor", FLOOR, "--settle", SETTLE, "--periods", PERIODS,
                                  "--pcol", 1, "--ncol", 2, "--name", "ring")
            self.assertEqual(command.returncode, 0, command.stderr)
            times, p = frequency.read_wrdata(waveform, 1)
            times, n = frequency.read_wrdata(waveform, 2)
        vd = [high - low for high, low in zip(p, n)]

        # Summarise the last 2 us
        tail = [index for index, t in enumerate(times) if t >= times[-1] - 2e-6]
        summary = {
            "tail_swing": max(vd[i] for i in tail) - min(vd[i] for i in tail),
            "p_mean": sum(p[i] for i in tail) / len(tail),
            "n_mean": sum(n[i] for i in tail) / len(tail),
            "bare": bare_rising_crossings([vd[i] for i in tail]),
        }
        values = figures(command.stdout)
        note = command.stdout.splitlines()[0]
        self.report(f"{note}, ring_mhz = {values['ring_mhz']:.6f}, "
                    f"ring_swing_v = {values['ring_swing_v']:.5f}")
        self.report(f"last 2 us: differential peak-to-peak {summary['tail_swing']:.3g} V, "
                    f"v(a4p) {summary['p_mean']:.3f} V, v(a4n) {summary['n_mean']:.3f} V, "
                    f"{summary['bare']} bare rising zero crossings ({summary['bare'] / 2:.1f} MHz)")
        return values, summary

    def test_running_ring(self):
        values, summary = self.simulate("ring_probe_running.sp")
        self.report(f"designed swing assumed {DESIGNED_SWING} V differential peak-to-peak, "
                    f"floor {FLOOR} V, probe ring swings {values['ring_swing_v']:.3f} V")
        self.assertGreater(values["ring_mhz"], 7.75)
        self.assertLess(values["ring_mhz"], 7.95)
        self.assertGreater(values["ring_swing_v"], 1.5 * FLOOR)

    def test_stopped_ring_reads_zero(self):
        values, summary = self.simulate("ring_probe_stopped.sp")
        self.assertEqual(values, {"ring_mhz": 0.0, "ring_swing_v": 0.0})

        # Check that the ring stopped with its outputs near 1.3 V
        for level in (summary["p_mean"], summary["n_mean"]):
            self.assertGreater(level, 1.0)
            self.assertLess(level, 1.6)
        self.assertLess(summary["tail_swing"], 0.01)

    def test_open_feedback_ring_reads_zero(self):
        values, summary = self.simulate("ring_probe_open.sp")
        self.assertEqual(values, {"ring_mhz": 0.0, "ring_swing_v": 0.0})


if __name__ == "__main__":
    unittest.main(verbosity=2)
