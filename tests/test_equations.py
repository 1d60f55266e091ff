"""Equations bench tests"""

import io
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from contextlib import redirect_stdout
from unittest import mock

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "equations")
DUMP = os.path.join(ROOT, "tests", "cases", "sizing", "tt.txt")
SCRIPT = os.path.join(ROOT, "sizing", "ring_frequency.tcl")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import equations
from equations import BenchError, evaluate, read_points, wiring_ff, worst

FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
VDD = 3.3
STEP = 0.5e-9
STOP = 4e-6


def sizing(stages, iss, vsw, wire):
    """Return the sizing script's figures for one ring from the saved tt dump."""
    run = subprocess.run(["tclsh", SCRIPT, "--corner", "tt", "--dump", DUMP, "--stages", str(stages),
                          "--iss", repr(iss), "--vsw", vsw, "--wire-ff", wire],
                         capture_output=True, text=True)
    if run.returncode != 0:
        raise AssertionError(f"the sizing script failed: {run.stderr}")
    return dict(FIGURE.findall(run.stdout))


def write_point(folder, index, rings):
    """Write one wrdata file; rings maps a column position to (frequency, single-ended swing)."""
    lines = ["time " + " ".join(f"p{n} n{n}" for n in equations.RINGS) + " "
             + " ".join(f"vb{n}" for n in equations.RINGS)]
    for step in range(int(round(STOP / STEP)) + 1):
        time = step * STEP
        values = [time]
        for position in range(len(equations.RINGS)):
            frequency, swing = rings[position]
            phase = math.sin(2 * math.pi * frequency * time)
            values += [VDD - swing / 2 * (1 - phase), VDD - swing / 2 * (1 + phase)]
        values += [1.29] * len(equations.RINGS)
        lines.append(" ".join(f"{value:.10e}" for value in values))
    with open(os.path.join(folder, f"equations_{index}.txt"), "w") as stream:
        stream.write("\n".join(lines) + "\n")


def write_points(folder, currents):
    lines = [f"points {len(currents)}"]
    lines += [f"point {index} iss {iss:g} forced 0 vbias 1.29" for index, iss in enumerate(currents)]
    with open(os.path.join(folder, "equations_points.txt"), "w") as stream:
        stream.write("\n".join(lines) + "\n")


def quiet(function, *arguments):
    with redirect_stdout(io.StringIO()):
        return function(*arguments)


class RunFolder(unittest.TestCase):
    """A run folder with synthetic rings whose errors against the extension are known."""

    ISS = 2e-6
    SWING = 0.6
    WIRE = 6.0

    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="equations_test_")
        self.addCleanup(shutil.rmtree, self.folder)
        self.predicted = {}
        for stages in equations.RINGS:
            figures = sizing(stages, self.ISS, f"{self.SWING:.6g}", f"{self.WIRE:.6g}")
            self.predicted[stages] = {name: float(figures[f"f_{name}_mhz"]) * 1e6
                                      for name in equations.EQUATIONS}

    def rings(self, offset, swing=None):
        """Ring frequencies that sit offset (a fraction) below the extension's prediction."""
        return [(self.predicted[stages]["ext"] / (1 + offset), swing or self.SWING)
                for stages in equations.RINGS]

    def evaluate(self):
        return quiet(evaluate, self.folder, "tt", DUMP, self.WIRE)


class WorstTests(RunFolder):
    def test_worst_of_two_in_both_orders(self):
        print("equations: the larger of 1.5 and 4.0 in both orders", flush=True)
        self.assertEqual(worst([1.5, 4.0]), 4.0)
        self.assertEqual(worst([4.0, 1.5]), 4.0)
        with self.assertRaises(BenchError):
            worst([])

    def check_points(self, offsets):
        write_points(self.folder, [self.ISS] * len(offsets))
        for index, offset in enumerate(offsets):
            write_point(self.folder, index, self.rings(offset))
        return self.evaluate()

    def test_worst_point_first(self):
        print("equations: 8% off at point 0, 2% off at point 1", flush=True)
        figures = self.check_points([0.08, 0.02])
        self.assertAlmostEqual(figures["err_ext_pct"], 8.0, delta=0.03)

    def test_worst_point_last(self):
        print("equations: 2% off at point 0, 8% off at point 1", flush=True)
        figures = self.check_points([0.02, 0.08])
        self.assertAlmostEqual(figures["err_ext_pct"], 8.0, delta=0.03)

    def test_every_equation_takes_its_own_worst(self):
        print("equations: each equation's figure against its own errors", flush=True)
        figures = self.check_points([0.05, 0.0])
        for name in equations.EQUATIONS:
            expected = max(100 * abs(self.predicted[stages][name] - f_sim) / f_sim
                           for offset in (0.05, 0.0) for stages, (f_sim, _) in
                           zip(equations.RINGS, self.rings(offset)))
            self.assertAlmostEqual(figures[f"err_{name}_pct"], expected, delta=0.02 + 0.002 * expected, msg=name)


class FailureTests(RunFolder):
    def test_stopped_ring_fails(self):
        print("equations: the ring of 5 stopped", flush=True)
        write_points(self.folder, [self.ISS])
        rings = self.rings(0.0)
        rings[2] = (self.predicted[5]["ext"], 0.002)
        write_point(self.folder, 0, rings)
        with self.assertRaisesRegex(BenchError, "ring of 5 does not oscillate"):
            self.evaluate()

    def test_swing_just_under_the_floor_fails(self):
        print("equations: a differential swing of 0.48 V p-p against the 0.5 V floor", flush=True)
        write_points(self.folder, [self.ISS])
        write_point(self.folder, 0, self.rings(0.0, swing=0.24))
        with self.assertRaisesRegex(BenchError, "does not oscillate"):
            self.evaluate()

    def test_swing_just_over_the_floor_passes(self):
        print("equations: a differential swing of 0.52 V p-p against the 0.5 V floor", flush=True)
        write_points(self.folder, [self.ISS])
        write_point(self.folder, 0, self.rings(0.0, swing=0.26))
        figures = self.evaluate()
        self.assertIn("err_ext_pct", figures)

    def test_garbled_line_fails(self):
        print("equations: a garbled wrdata line", flush=True)
        write_points(self.folder, [self.ISS])
        write_point(self.folder, 0, self.rings(0.0))
        path = os.path.join(self.folder, "equations_0.txt")
        with open(path) as stream:
            lines = stream.read().splitlines()
        lines[500] = lines[500].replace("e-07", "x-07", 1)
        with open(path, "w") as stream:
            stream.write("\n".join(lines) + "\n")
        with self.assertRaisesRegex(BenchError, "line 501 does not parse"):
            self.evaluate()

    def test_missing_point_file_fails(self):
        print("equations: two points listed, one file written", flush=True)
        write_points(self.folder, [self.ISS, self.ISS])
        write_point(self.folder, 0, self.rings(0.0))
        with self.assertRaisesRegex(BenchError, "equations_1.txt"):
            self.evaluate()

    def test_missing_point_list_fails(self):
        print("equations: no list of points", flush=True)
        with self.assertRaisesRegex(BenchError, "equations_points.txt"):
            read_points(self.folder)

    def test_point_list_short_of_its_count_fails(self):
        write_points(self.folder, [self.ISS, self.ISS])
        path = os.path.join(self.folder, "equations_points.txt")
        with open(path) as stream:
            lines = stream.read().splitlines()
        with open(path, "w") as stream:
            stream.write("\n".join(lines[:-1]) + "\n")
        with self.assertRaisesRegex(BenchError, "1 points listed against a count of 2"):
            read_points(self.folder)

    def test_garbled_point_list_fails(self):
        path = os.path.join(self.folder, "equations_points.txt")
        with open(path, "w") as stream:
            stream.write("points 1\npoint 0 iss 2E-O6 forced 0 vbias 1.29\n")
        with self.assertRaisesRegex(BenchError, "'2E-O6' where a number belongs"):
            read_points(self.folder)

    def test_missing_corner_fails(self):
        print("equations: no SIGNOFF_CORNER", flush=True)
        environment = {"SIGNOFF_DIR": self.folder}
        with mock.patch.dict(os.environ, environment, clear=True):
            with redirect_stdout(io.StringIO()):
                self.assertEqual(equations.main(), 1)


class WiringTests(unittest.TestCase):
    def test_node_totals(self):
        print("equations: wiring of the P and N nodes", flush=True)
        node_p, node_n, mean = wiring_ff(os.path.join(CASES, "cells.spice"))
        self.assertAlmostEqual(node_p, 6.25, places=9)
        self.assertAlmostEqual(node_n, 5.75, places=9)
        self.assertAlmostEqual(mean, 6.0, places=9)

    def test_garbled_capacitor_fails(self):
        with self.assertRaisesRegex(BenchError, "line 10 is not a two-node capacitor"):
            wiring_ff(os.path.join(CASES, "cells_garbled.spice"))

    def test_missing_stage_fails(self):
        with self.assertRaisesRegex(BenchError, "no stage subcircuit"):
            wiring_ff(os.path.join(CASES, "cells_no_stage.spice"))

    def test_missing_file_fails(self):
        with self.assertRaises(BenchError):
            wiring_ff(os.path.join(CASES, "absent.spice"))


class BenchPointTests(unittest.TestCase):
    """One point of the short form at tt against the same error worked here."""

    @classmethod
    def setUpClass(cls):
        print("equations: building the stage layout and netlists", flush=True)
        build = subprocess.run(["make", "-s", "build/mag/stage.mag", "netlists"], cwd=ROOT,
                               capture_output=True, text=True)
        if build.returncode != 0:
            raise AssertionError(f"make failed: {build.stdout[-1500:]} {build.stderr[-1500:]}")
        print("equations: simulating the short form at tt", flush=True)
        run = subprocess.run(["signoff", "sim", "signoff/channel.toml", "equations", "--corner", "tt"],
                             cwd=ROOT, capture_output=True, text=True)
        cls.output = run.stdout
        log = os.path.join(ROOT, "build", "signoff", "channel.sim.equations", "spec", "equations", "tt", "post.log")
        if not os.path.exists(log):
            raise AssertionError(f"no post log after signoff sim: {run.stdout[-1500:]} {run.stderr[-1500:]}")
        with open(log) as stream:
            cls.log = stream.read()

    def test_one_point_by_hand(self):
        wiring = re.search(r"^wiring: P node \S+ fF, N node \S+ fF, mean (\S+) fF$", self.log, re.M)
        self.assertIsNotNone(wiring, "no wiring line in the post log")
        lines = [line for line in self.log.splitlines() if line.startswith("point 1 N=4 ")]
        self.assertEqual(len(lines), 1, "no single line for point 1 and the ring of 4")
        fields = dict(field.split("=", 1) for field in lines[0].split()[2:])
        f_sim = float(fields["f_sim_mhz"]) * 1e6
        iss = float(fields["iss_ua"]) * 1e-6
        print(f"equations: point 1, N = 4, ISS = {iss * 1e6:g} uA, VSW = {fields['vsw_v']} V, "
              f"f_sim = {f_sim / 1e6:.6f} MHz", flush=True)

        figures = sizing(4, iss, fields["vsw_v"], wiring.group(1))
        worst_printed = dict((name, float(value)) for name, value in FIGURE.findall(self.log))
        for name in equations.EQUATIONS:
            f_eq = float(figures[f"f_{name}_mhz"]) * 1e6
            error = 100 * abs(f_eq - f_sim) / f_sim
            print(f"equations: {name} {f_eq / 1e6:.6f} MHz, by hand {error:.4f}%, "
                  f"bench {fields[f'err_{name}']}%", flush=True)
            self.assertAlmostEqual(error, float(fields[f"err_{name}"]), delta=1e-4 * max(error, 1))
            self.assertGreaterEqual(worst_printed[f"err_{name}_pct"], error - 1e-3)


if __name__ == "__main__":
    unittest.main()
