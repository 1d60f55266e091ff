"""Near-balance analysis tests"""

import math
import random
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "studies" / "near_balance" / "analyse.py"
sys.path.insert(0, str(ROOT / "studies" / "near_balance"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import analyse
from frequency import MeasurementError
from progress import ProgressCase
import wrdata

# Made-up runs on a 1 ns grid, shorter than the deck's
STEP = 1e-9
END = 12e-6
START = 3e-6
PULSE = 1.5e-6
COMMON_MODE = 1.65
SWING = 1.2

# Two rings 5 kHz apart near the channel's 5.75 MHz
FA = 5.750e6
FB = 5.745e6
TOLERANCE = 1e-4 * (FA - FB)

# Arguments of the script for the made-up runs
ARGUMENTS = ["--start", str(START), "--run-end", str(END), "--pulse", str(PULSE)]


# Made-up runs

def grid(end=END):
    return [index * STEP for index in range(int(round(end / STEP)) + 1)]


def constant(frequency, offset=0.0):
    """Phase in cycles of a ring at one frequency."""
    return lambda time: frequency * time + offset


def ring_wave(times, phase, stop=None):
    """Differential output with the given phase, flat with solver-sized noise after stop."""
    generator = random.Random(7)
    wave = []
    for time in times:
        if stop is not None and time >= stop:
            wave.append(generator.gauss(0.0, 1e-6))
        else:
            wave.append(SWING / 2 * math.sin(2 * math.pi * phase(time)))
    return wave


def write_run(folder, times, wave_a, wave_b, name="balance.txt", header=None):
    """Write a wrdata file of balance.sp and return its path."""
    columns = []
    for wave in (wave_a, wave_b):
        columns.append([COMMON_MODE + value / 2 for value in wave])
        columns.append([COMMON_MODE - value / 2 for value in wave])
    names = header or ("time",) + analyse.VECTORS
    path = Path(folder) / name
    path.write_text("\n".join(wrdata.wrdata_lines(times, columns, names)) + "\n")
    return path


def run_script(path, *extra):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *ARGUMENTS, *extra],
                          capture_output=True, text=True)


def printed(output):
    values = {}
    for line in output.splitlines():
        name, equals, number = line.partition(" = ")
        if equals:
            values[name.strip()] = float(number)
    return values


def figures(times, wave_a, wave_b, start=START, least=analyse.LEAST):
    values, _ = analyse.figures(times, wave_a, wave_b, start, PULSE, least)
    return dict(values)


# Differences of two free-running rings

class FreeRunning(ProgressCase):

    def test_faster_ring_a(self):
        times = grid()
        values = figures(times, ring_wave(times, constant(FA)), ring_wave(times, constant(FB, 0.3)))
        self.report(f"means {values['diff_mean_hz']:.4f} Hz, phase slope {values['diff_phase_hz']:.4f} Hz, "
                    f"set {FA - FB:.0f} Hz")
        self.assertAlmostEqual(values["fa_mhz"], FA / 1e6, delta=1e-7)
        self.assertAlmostEqual(values["fb_mhz"], FB / 1e6, delta=1e-7)
        self.assertAlmostEqual(values["diff_mean_hz"], FA - FB, delta=TOLERANCE)
        self.assertAlmostEqual(values["diff_phase_hz"], FA - FB, delta=TOLERANCE)
        self.assertAlmostEqual(values["diff_phase_early_hz"], FA - FB, delta=TOLERANCE)
        self.assertAlmostEqual(values["diff_phase_late_hz"], FA - FB, delta=TOLERANCE)
        self.assertLess(values["phase_residual_cycles"], 1e-4)

        # Lag of B at the window's start, 0.3 cycles less the drift
        lag = analyse.wrapped((FA - FB) * START - 0.3)
        self.report(f"lag at the start {values['lag_start_cycles']:.5f} cycles, expected {lag:.5f}")
        self.assertAlmostEqual(values["lag_start_cycles"], lag, delta=1e-4)

    def test_faster_ring_b(self):
        times = grid()
        values = figures(times, ring_wave(times, constant(FB, 0.3)), ring_wave(times, constant(FA)))
        self.report(f"means {values['diff_mean_hz']:.4f} Hz, phase slope {values['diff_phase_hz']:.4f} Hz, "
                    f"set {FB - FA:.0f} Hz")
        self.assertAlmostEqual(values["diff_mean_hz"], FB - FA, delta=TOLERANCE)
        self.assertAlmostEqual(values["diff_phase_hz"], FB - FA, delta=TOLERANCE)

    def test_equal_rings(self):
        times = grid()
        values = figures(times, ring_wave(times, constant(FA)), ring_wave(times, constant(FA, 0.25)))
        self.report(f"means {values['diff_mean_hz']:.2e} Hz, phase slope {values['diff_phase_hz']:.2e} Hz")
        self.assertAlmostEqual(values["diff_mean_hz"], 0.0, delta=TOLERANCE)
        self.assertAlmostEqual(values["diff_phase_hz"], 0.0, delta=TOLERANCE)
        self.assertAlmostEqual(values["lag_start_cycles"], -0.25, delta=1e-4)


# Pulled rings and the kick

class PulledAndKicked(ProgressCase):

    def test_drift_that_stops(self):
        # Let B drift until the window's middle, then hold its lag
        middle = (START + END) / 2

        def pulled(time):
            return FB * time if time < middle else FB * middle + FA * (time - middle)

        times = grid()
        values = figures(times, ring_wave(times, constant(FA)), ring_wave(times, pulled))
        self.report(f"early {values['diff_phase_early_hz']:.2f} Hz, late {values['diff_phase_late_hz']:.2f} Hz")
        self.assertAlmostEqual(values["diff_phase_early_hz"], FA - FB, delta=0.02 * (FA - FB))
        self.assertAlmostEqual(values["diff_phase_late_hz"], 0.0, delta=0.02 * (FA - FB))
        self.assertGreater(values["phase_residual_cycles"], 0.002)

    def test_kick_shift(self):
        # Advance B by a step at the kick while it drifts against A
        times = grid()
        for step in (0.25, -0.25, 0.4):
            def kicked(time, step=step):
                return FB * time + (step if time >= PULSE else 0.0)

            values = figures(times, ring_wave(times, constant(FA)), ring_wave(times, kicked))
            self.report(f"B advanced by {step} cycles: lag shift {values['lag_shift_cycles']:.5f} cycles")
            self.assertAlmostEqual(values["lag_shift_cycles"], -step, delta=1e-4)


# Limits of the window

class WindowLimits(ProgressCase):

    def test_least_periods(self):
        # Stop both rings so that the window holds exactly 11 crossings of A
        times = grid()
        stop = START + 10.5 / FA
        wave_a = ring_wave(times, constant(FA, 0.5), stop)
        wave_b = ring_wave(times, constant(FA, 0.5), stop)
        values = figures(times, wave_a, wave_b, least=10)
        self.report("11 crossings with 10 periods needed: passes")
        self.assertAlmostEqual(values["fa_mhz"], FA / 1e6, delta=1e-6)
        with self.assertRaises(MeasurementError) as caught:
            figures(times, wave_a, wave_b, least=11)
        self.report(f"11 crossings with 11 periods needed: {caught.exception}")

    def test_weak_cycle_in_window(self):
        # Shrink one cycle of B below the band inside the window
        times = grid()
        weak = START + 2e-6
        wave_b = [value * (0.2 if weak <= time < weak + 1 / FB else 1.0)
                  for time, value in zip(times, ring_wave(times, constant(FB)))]
        with self.assertRaises(MeasurementError) as caught:
            figures(times, ring_wave(times, constant(FA)), wave_b)
        self.report(str(caught.exception))
        self.assertIn("weak cycle", str(caught.exception))


# Line through several runs

class BalanceFit(ProgressCase):

    def test_slope_and_zero(self):
        # Line of 21.4 Hz/uV through zero at 34.4 uV, with one point 2 Hz off
        pairs = [(vin, 21.4 * (vin - 34.4)) for vin in (-500.0, 0.0, 500.0)]
        pairs[1] = (0.0, pairs[1][1] + 2.0)
        for order in (pairs, pairs[::-1]):
            slope, zero, residual = analyse.balance_fit(order)
            self.report(f"inputs {[vin for vin, _ in order]}: slope {slope:.4f} Hz/uV, "
                        f"zero {zero:.4f} uV, residual {residual:.4f} Hz")
            self.assertAlmostEqual(slope, 21.4, delta=1e-9)
            self.assertAlmostEqual(zero, 34.4 - 2.0 / 3 / 21.4, delta=1e-9)
            self.assertAlmostEqual(residual, 4.0 / 3, delta=1e-9)

    def test_command_line(self):
        result = subprocess.run([sys.executable, str(SCRIPT), "--fit=-200:-4000 0:0 200:4400"],
                                capture_output=True, text=True)
        values = printed(result.stdout)
        self.report(f"exit {result.returncode}, {values}")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(values["slope_hz_per_uv"], 21.0, delta=1e-6)

    def test_refused_inputs(self):
        for text in ("100:2000", "100:2000 100:2100", "-200:5 200:5", "-200:5 200:x", "-200 200:5"):
            result = subprocess.run([sys.executable, str(SCRIPT), f"--fit={text}"],
                                    capture_output=True, text=True)
            self.report(f"{text!r}: exit {result.returncode}, {result.stderr.strip().splitlines()[-1]}")
            self.assertNotEqual(result.returncode, 0)


# Files and the command line

class Files(ProgressCase):

    def setUp(self):
        super().setUp()
        self.folder = tempfile.TemporaryDirectory()
        self.times = grid()

    def tearDown(self):
        self.folder.cleanup()
        super().tearDown()

    def test_script_on_a_good_run(self):
        path = write_run(self.folder.name, self.times, ring_wave(self.times, constant(FA)),
                         ring_wave(self.times, constant(FB)))
        result = run_script(path)
        values = printed(result.stdout)
        self.report(f"exit {result.returncode}, diff_mean_hz = {values.get('diff_mean_hz')}")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(values["diff_mean_hz"], FA - FB, delta=TOLERANCE)
        self.assertAlmostEqual(values["diff_phase_hz"], FA - FB, delta=TOLERANCE)

    def test_garbled_line(self):
        path = write_run(self.folder.name, self.times, ring_wave(self.times, constant(FA)),
                         ring_wave(self.times, constant(FB)))
        lines = path.read_text().splitlines()
        lines[5000] = lines[5000].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
        result = run_script(path)
        self.report(result.stderr.strip())
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("does not parse", result.stderr)

    def test_missing_file(self):
        result = run_script(Path(self.folder.name) / "absent.txt")
        self.report(result.stderr.strip())
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("absent.txt", result.stderr)

    def test_wrong_header(self):
        header = ("time", "v(outa_p)", "v(outa_n)", "v(outb_n)", "v(outb_p)")
        path = write_run(self.folder.name, self.times, ring_wave(self.times, constant(FA)),
                         ring_wave(self.times, constant(FB)), header=header)
        result = run_script(path)
        self.report(result.stderr.strip())
        self.assertNotEqual(result.returncode, 0)

    def test_ring_that_stops(self):
        # Ring B stops before the window, so it has no qualified crossing there
        path = write_run(self.folder.name, self.times, ring_wave(self.times, constant(FA)),
                         ring_wave(self.times, constant(FB), START - 0.5e-6))
        result = run_script(path)
        self.report(result.stderr.strip())
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("ring B", result.stderr)

    def test_short_run(self):
        path = write_run(self.folder.name, self.times, ring_wave(self.times, constant(FA)),
                         ring_wave(self.times, constant(FB)))
        result = run_script(path, "--run-end", str(END + 1e-6))
        self.report(result.stderr.strip())
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("before the transient's end", result.stderr)


if __name__ == "__main__":
    unittest.main()
