"""Ring cell bench tests"""

import math
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "ring_bench.py"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import ring_bench
from frequency import MeasurementError
from progress import ProgressCase

FIGURE = re.compile(r"(\w+)=([-+0-9.eE]+)")
RING_VIEWS = ("build/mag/ring.mag", "build/netlist/ring.spice", "build/netlist/stage.spice")

# Made-up runs on a 2 ns grid, EN rising over one step from 0.5 us
STEP = 2e-9
EN_TIME = 0.5e-6
RISE = EN_TIME + STEP / 2
AFTER_EN = 4.5e-6
PERIOD = 1 / 7.5e6
SUPPLY = 3.3
FLOOR = ring_bench.FLOOR

PRE = (1.5, 3.1, 3.1, 3.1)
STARTS = (0.40e-6, 0.42e-6, 0.44e-6, 0.46e-6)
VBIAS = 1.3
SWITCH_DROP = 0.002
VDSAT = 0.2
IDD = 9e-6
LOAD_DROP = 0.0035
LOAD_PRE = 1.9


def made_up_run(pre=PRE, starts=STARTS, swings=(1.0,) * 4, after=AFTER_EN, vbias_pre=VBIAS, idd_pre=IDD,
                supply=SUPPLY):
    """Return times and the columns of a ring bench run.

    Stage k holds pre[k] while EN is low and sits 10 mV below zero after EN rises.
    VBIAS is vbias_pre while EN is low and VBIAS after EN rises, and the supply
    current idd_pre and IDD.
    When starts[k] is not None it then swings as a sine of swings[k] peak-to-peak,
    whose first rise through zero after a full negative half cycle is starts[k] after
    EN crosses half its step. The common source of stage 1 ripples between 1.4 and 1.6 V.
    The ring's supply is supply. LOAD_SOURCE is LOAD_PRE while EN is low and then
    LOAD_DROP below the supply, with a ripple of half that at twice the ring frequency.
    """
    count = int(round((EN_TIME + after) / STEP)) + 1
    low = int(round(EN_TIME / STEP))
    times = [index * STEP for index in range(count)]
    columns = {column: [] for column in range(1, ring_bench.COLUMNS + 1)}
    for index, t in enumerate(times):
        for stage, (pcol, ncol) in enumerate(ring_bench.STAGES):
            if index <= low:
                vd = pre[stage]
            elif starts[stage] is None or t < RISE + starts[stage] - PERIOD / 2:
                vd = -0.01
            else:
                vd = swings[stage] / 2 * math.sin(2 * math.pi * (t - RISE - starts[stage]) / PERIOD)
            columns[pcol].append(1.65 + vd / 2)
            columns[ncol].append(1.65 - vd / 2)
        columns[ring_bench.EN].append(0.0 if index <= low else SUPPLY)
        columns[ring_bench.VBIAS].append(vbias_pre if index <= low else VBIAS)
        columns[ring_bench.TAIL_SOURCE].append(SWITCH_DROP)
        columns[ring_bench.COMMON_SOURCE].append(1.5 + 0.1 * math.sin(4 * math.pi * t / PERIOD))
        columns[ring_bench.SUPPLY_CURRENT].append(-(idd_pre if index <= low else IDD))
        columns[ring_bench.TAIL_VDSAT].append(VDSAT)
        columns[ring_bench.RING_SUPPLY].append(supply)
        ripple = 1 + 0.5 * math.sin(4 * math.pi * t / PERIOD)
        columns[ring_bench.LOAD_SOURCE].append(LOAD_PRE if index <= low else supply - LOAD_DROP * ripple)
    return times, columns


def write_run(path, times, columns):
    names = ["time"] + [f"v{column}" for column in sorted(columns)]
    with open(path, "w") as stream:
        stream.write(" ".join(f"{name:<17}" for name in names) + " \n")
        for index, t in enumerate(times):
            row = [t] + [columns[column][index] for column in sorted(columns)]
            stream.write(" ".join(f"{value: .10e}" for value in row) + " \n")


def run_post(path):
    return subprocess.run([sys.executable, str(POST), str(path)], capture_output=True, text=True)


class Case(ProgressCase):
    """Ring bench case with made-up runs."""

    def figures_of(self, **options):
        times, columns = made_up_run(**options)
        values, notes = ring_bench.figures(times, columns)
        return dict(values), notes


class RunningRingTests(Case):

    def test_figures_of_a_running_ring(self):
        values, notes = self.figures_of()
        self.report(f"f_mhz = {values['f_mhz']:.6f}, t_start_us = {values['t_start_us']:.5f}, "
                    f"disabled_ok = {values['disabled_ok']}")
        self.assertLess(abs(values["f_mhz"] / 7.5 - 1), 1e-4)
        self.assertAlmostEqual(values["swing_v"], 1.0, delta=1e-3)
        self.assertAlmostEqual(values["vbias_v"], VBIAS, places=9)
        self.assertAlmostEqual(values["idd_ua"], IDD * 1e6, places=6)
        self.assertAlmostEqual(values["iss_ua"], IDD * 1e6 / 4.5, places=6)
        self.assertAlmostEqual(values["vsw_v"], 0.5, delta=1e-3)
        self.assertAlmostEqual(values["switch_drop_v"], SWITCH_DROP, places=9)
        self.assertAlmostEqual(values["tail_vds_min_v"], 1.4 - SWITCH_DROP, delta=1e-4)
        self.assertAlmostEqual(values["tail_vdsat_v"], VDSAT, places=9)
        self.assertAlmostEqual(values["tail_headroom_v"], 1.2 - SWITCH_DROP, delta=1e-4)
        self.assertAlmostEqual(values["switch_share_pct"], 100 * SWITCH_DROP / (1.2 - SWITCH_DROP), delta=1e-3)
        self.assertAlmostEqual(values["after_en_us"], (AFTER_EN - STEP / 2) * 1e6, places=6)
        self.assertAlmostEqual(values["load_source_drop_v"], LOAD_DROP, delta=2e-5)
        self.assertAlmostEqual(values["load_source_pre_v"], LOAD_PRE, places=9)
        for stage in range(4):
            self.assertAlmostEqual(values[f"d{stage + 1}_pre_v"], PRE[stage], places=9)
            self.assertAlmostEqual(values[f"t_start_s{stage + 1}_us"], STARTS[stage] * 1e6, delta=1e-4)
        self.assertEqual(values["disabled_ok"], 1)
        self.assertAlmostEqual(values["t_start_us"], STARTS[3] * 1e6, delta=1e-4)
        needed = ring_bench.SETTLE + ring_bench.PERIODS + 1
        self.assertIn(f"f: qualified crossings found {needed} of {needed} needed", notes)

    def test_swing_is_the_mean_of_stages_1_to_3(self):
        # Single-ended swings are half the differential ones
        for swings in ((0.8, 1.0, 1.2, 2.0), (1.2, 1.0, 0.8, 0.6)):
            with self.subTest(swings=swings):
                values, _ = self.figures_of(swings=swings)
                self.report(f"differential swings {swings}: vsw_v = {values['vsw_v']:.4f}")
                self.assertAlmostEqual(values["vsw_v"], 0.5, delta=2e-3)

    def test_tail_without_headroom_reads_100_pct(self):
        times, columns = made_up_run()

        # The least V_DS is 1.398 V and the drop 2 mV
        for vdsat, share in ((1.394, 50.0), (1.397, 100.0), (1.399, 100.0)):
            with self.subTest(vdsat=vdsat):
                columns[ring_bench.TAIL_VDSAT] = [vdsat] * len(times)
                values = dict(ring_bench.figures(times, columns)[0])
                self.report(f"vdsat {vdsat} V: headroom {values['tail_headroom_v']:.4f} V, "
                            f"switch_share_pct = {values['switch_share_pct']:.4g}")
                self.assertAlmostEqual(values["switch_share_pct"], share, delta=0.5)

    def test_vbias_before_en(self):
        # Above the running value, as with the replica off, and below it
        for vbias_pre in (3.3, 1.0):
            with self.subTest(vbias_pre=vbias_pre):
                values, _ = self.figures_of(vbias_pre=vbias_pre)
                self.report(f"VBIAS {vbias_pre} V before EN: vbias_pre_v = {values['vbias_pre_v']:.4f}, "
                            f"vbias_v = {values['vbias_v']:.4f}")
                self.assertAlmostEqual(values["vbias_pre_v"], vbias_pre, places=9)
                self.assertAlmostEqual(values["vbias_v"], VBIAS, places=9)

    def test_supply_current_before_en(self):
        # Below the running current and above it
        for idd_pre in (1e-6, 12e-6):
            with self.subTest(idd_pre=idd_pre):
                values, _ = self.figures_of(idd_pre=idd_pre)
                self.report(f"{idd_pre * 1e6:g} uA before EN: idd_pre_ua = {values['idd_pre_ua']:.4f}, "
                            f"idd_ua = {values['idd_ua']:.4f}")
                self.assertAlmostEqual(values["idd_pre_ua"], idd_pre * 1e6, places=6)
                self.assertAlmostEqual(values["idd_ua"], IDD * 1e6, places=6)

    def test_vbias_before_en_is_the_last_low_sample(self):
        times, columns = made_up_run()

        # Let VBIAS fall while EN is low, so that each sample differs
        low = int(round(EN_TIME / STEP))
        for index in range(low + 1):
            columns[ring_bench.VBIAS][index] = 2.0 - 0.5 * index / low
        values = dict(ring_bench.figures(times, columns)[0])
        self.report(f"VBIAS falling to 1.5 V at EN: vbias_pre_v = {values['vbias_pre_v']:.6f}")
        self.assertAlmostEqual(values["vbias_pre_v"], 1.5, places=9)

    def test_load_source_drop_follows_the_supply(self):
        # A lower supply with the same drop, as at ss_cold
        values, _ = self.figures_of(supply=3.0)
        self.report(f"3.0 V supply: load_source_drop_v = {values['load_source_drop_v'] * 1e3:.4f} mV")
        self.assertAlmostEqual(values["load_source_drop_v"], LOAD_DROP, delta=2e-5)

    def test_load_source_drop_is_taken_over_the_measured_periods(self):
        times, columns = made_up_run()
        first, last = ring_bench.measured_window(times, ring_bench.difference(columns, 3))

        # Pull LOAD_SOURCE 1 V down just before and just after the window
        for index in (first - 1, last + 1):
            columns[ring_bench.LOAD_SOURCE][index] = SUPPLY - 1.0
        outside = dict(ring_bench.figures(times, columns)[0])["load_source_drop_v"]

        # and then just inside it
        times, columns = made_up_run()
        for index in (first + 1, last - 1):
            columns[ring_bench.LOAD_SOURCE][index] = SUPPLY - 1.0
        inside = dict(ring_bench.figures(times, columns)[0])["load_source_drop_v"]
        self.report(f"1 V dips outside the window: {outside * 1e3:.4f} mV, inside: {inside * 1e3:.4f} mV")
        self.assertAlmostEqual(outside, LOAD_DROP, delta=2e-5)
        self.assertGreater(inside, LOAD_DROP + 1e-4)

    def test_window_is_the_measured_periods(self):
        values, notes = self.figures_of()
        window = [note for note in notes if note.startswith("window:")]
        self.report(window[0])
        self.assertEqual(len(window), 1)
        self.assertIn(f"the {ring_bench.PERIODS} measured periods", window[0])


class DisabledStateTests(Case):
    """The floor is 0.5 V, so 0.499 V must be flagged and 0.501 V must pass."""

    def test_each_stage_just_under_the_floor_is_flagged(self):
        for stage in range(4):
            with self.subTest(stage=stage + 1):
                pre = list(PRE)
                pre[stage] = FLOOR - 0.001
                values, notes = self.figures_of(pre=pre)
                self.report(f"stage {stage + 1} at {pre[stage]} V: disabled_ok = {values['disabled_ok']}")
                self.assertEqual(values["disabled_ok"], 0)
                self.assertAlmostEqual(values[f"d{stage + 1}_pre_v"], FLOOR - 0.001, places=9)
                self.assertTrue(any(f"stage {stage + 1} holds" in note for note in notes))

    def test_each_stage_just_over_the_floor_passes(self):
        for stage in range(4):
            with self.subTest(stage=stage + 1):
                pre = list(PRE)
                pre[stage] = FLOOR + 0.001
                values, notes = self.figures_of(pre=pre)
                self.assertEqual(values["disabled_ok"], 1)

    def test_p_output_low_is_flagged(self):
        values, notes = self.figures_of(pre=(1.5, -3.1, 3.1, 3.1))
        self.assertEqual(values["disabled_ok"], 0)

    def test_balanced_stage_is_flagged(self):
        values, notes = self.figures_of(pre=(2e-7, 3.1, 3.1, 3.1))
        self.assertEqual(values["disabled_ok"], 0)


class StartTests(Case):

    def check_largest(self, starts):
        values, notes = self.figures_of(starts=starts)
        picked = values["t_start_us"]
        self.report(f"starts {[round(s * 1e6, 2) for s in starts]} us: t_start_us = {picked:.5f}")
        self.assertAlmostEqual(picked, max(starts) * 1e6, delta=1e-4)
        for stage in range(4):
            self.assertAlmostEqual(values[f"t_start_s{stage + 1}_us"], starts[stage] * 1e6, delta=1e-4)

    def test_largest_first(self):
        self.check_largest((1.3e-6, 0.5e-6, 0.6e-6, 0.7e-6))

    def test_largest_last(self):
        self.check_largest((0.5e-6, 0.6e-6, 0.7e-6, 1.3e-6))

    def test_largest_in_the_middle(self):
        self.check_largest((0.6e-6, 0.5e-6, 1.3e-6, 0.7e-6))

    def test_stage_that_never_starts(self):
        for stage in range(4):
            with self.subTest(stage=stage + 1):
                starts = list(STARTS)
                starts[stage] = None
                values, notes = self.figures_of(starts=starts)
                self.report(f"stage {stage + 1} never starts: "
                            f"t_start_s{stage + 1}_us = {values[f't_start_s{stage + 1}_us']:.4f}, "
                            f"t_start_us = {values['t_start_us']:.4f}")
                self.assertGreaterEqual(values[f"t_start_s{stage + 1}_us"], 4.0)
                self.assertGreaterEqual(values["t_start_us"], 4.0)
                self.assertAlmostEqual(values["t_start_us"], values["after_en_us"], places=9)

    def test_short_run_that_never_starts_still_reads_4_us(self):
        values, notes = self.figures_of(starts=(None,) * 4, after=3e-6)
        self.report(f"3 us after EN, no start: t_start_us = {values['t_start_us']}, f_mhz = {values['f_mhz']}")
        self.assertEqual(values["t_start_us"], 4.0)
        self.assertEqual(values["f_mhz"], 0.0)

    def test_swing_just_under_the_floor_never_starts(self):
        swings = (1.0, 1.0, FLOOR * 0.999, 1.0)
        values, notes = self.figures_of(swings=swings)
        self.assertGreaterEqual(values["t_start_s3_us"], 4.0)
        swings = (1.0, 1.0, FLOOR * 1.001, 1.0)
        values, notes = self.figures_of(swings=swings)
        self.assertAlmostEqual(values["t_start_s3_us"], STARTS[2] * 1e6, delta=1e-4)

    def test_stopped_ring_prints_failing_figures(self):
        values, notes = self.figures_of(starts=(None,) * 4)
        self.report(f"stopped ring: f_mhz = {values['f_mhz']}, swing_v = {values['swing_v']}, "
                    f"t_start_us = {values['t_start_us']:.4f}")
        self.assertEqual((values["f_mhz"], values["swing_v"]), (0.0, 0.0))
        self.assertGreaterEqual(values["t_start_us"], 4.0)
        self.assertTrue(any("last 1 us" in note for note in notes))


class FileTests(Case):

    def test_good_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "ring.txt"
            write_run(path, *made_up_run())
            result = run_post(path)
        self.assertEqual(result.returncode, 0, result.stderr)
        names = [line.split(" = ")[0] for line in result.stdout.splitlines() if " = " in line]
        self.report(f"{len(names)} figures printed")
        for name in ("f_mhz", "swing_v", "vbias_v", "idd_ua", "switch_drop_v", "tail_vds_min_v",
                     "tail_vdsat_v", "tail_headroom_v", "switch_share_pct", "vbias_pre_v", "idd_pre_ua",
                     "disabled_ok", "t_start_us", "after_en_us", "d1_pre_v", "d4_pre_v", "t_start_s1_us",
                     "t_start_s4_us", "load_source_drop_v", "load_source_pre_v"):
            self.assertEqual(names.count(name), 1, name)

    def test_bad_files_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            times, columns = made_up_run()
            write_run(folder / "good.txt", times, columns)
            lines = (folder / "good.txt").read_text().splitlines()

            # Write each fault into an otherwise good file
            garbled = list(lines)
            garbled[700] = garbled[700][:30] + "x" + garbled[700][31:]
            (folder / "garbled.txt").write_text("\n".join(garbled) + "\n")
            ragged = list(lines)
            ragged[900] = " ".join(ragged[900].split()[:9])
            (folder / "ragged.txt").write_text("\n".join(ragged) + "\n")
            short = {column: columns[column] for column in range(1, 9)}
            write_run(folder / "eight_columns.txt", times, short)
            (folder / "empty.txt").write_text("")
            flat = dict(columns)
            flat[ring_bench.EN] = [0.0] * len(times)
            write_run(folder / "en_low.txt", times, flat)
            with_nan = dict(columns)
            with_nan[ring_bench.VBIAS] = columns[ring_bench.VBIAS][:50] + [math.nan] + columns[ring_bench.VBIAS][51:]
            write_run(folder / "nan.txt", times, with_nan)

            for name in ("missing.txt", "garbled.txt", "ragged.txt", "eight_columns.txt", "empty.txt",
                         "en_low.txt", "nan.txt"):
                with self.subTest(name):
                    result = run_post(folder / name)
                    self.report(f"{name}: exit {result.returncode}, {result.stderr.strip()[:90]}")
                    self.assertNotEqual(result.returncode, 0)
                    self.assertIn("error", result.stderr)
                    self.assertNotIn("f_mhz", result.stdout)

    def test_garbled_file_raises(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "ring.txt"
            write_run(path, *made_up_run())
            lines = path.read_text().splitlines()
            lines[300] = lines[300].replace("e", "q", 1)
            path.write_text("\n".join(lines) + "\n")
            with self.assertRaises(MeasurementError):
                ring_bench.read_run(path)


class ExtractedRingTests(Case):
    """The ring bench on the extracted ring, one signoff sim run a corner."""

    @classmethod
    def setUpClass(cls):
        # Build only the views that the bench reads, not the other blocks
        print(f"ring bench: make {' '.join(RING_VIEWS)}", flush=True)
        build = subprocess.run(["make", "-s", *RING_VIEWS], cwd=ROOT, capture_output=True, text=True)
        if build.returncode != 0:
            raise AssertionError(f"make failed: {build.stdout[-1500:]} {build.stderr[-1500:]}")

    def simulate(self, corner):
        print(f"ring bench: simulating the extracted ring at {corner}", flush=True)
        run = subprocess.run(["signoff", "sim", "signoff/channel.toml", "ring", "--corner", corner],
                             cwd=ROOT, capture_output=True, text=True)
        self.assertEqual(run.returncode, 0, f"signoff sim failed at {corner}: {run.stdout[-1500:]} {run.stderr[-1500:]}")
        lines = [line for line in run.stdout.splitlines() if line.startswith(f"ring {corner}:")]
        self.assertEqual(len(lines), 1, f"no figure line for ring at {corner}: {run.stdout[-1500:]}")
        self.assertIn("Extracted netlists", run.stdout)
        print(f"ring bench: {lines[0]}", flush=True)
        return {name: float(value) for name, value in FIGURE.findall(lines[0])}

    def check_corner(self, corner):
        values = self.simulate(corner)
        for name in ("f_mhz", "after_en_us", "t_start_us", "disabled_ok", "vbias_pre_v"):
            self.assertIn(name, values)
        self.assertGreater(values["f_mhz"], 0, f"the ring does not oscillate at {corner}")
        self.assertGreaterEqual(values["after_en_us"], 4.0)
        for stage in range(1, 5):
            self.assertGreaterEqual(values[f"d{stage}_pre_v"], FLOOR, f"stage {stage} before EN at {corner}")
        self.assertEqual(values["disabled_ok"], 1)
        self.assertLessEqual(values["t_start_us"], 2.0)

        # Disabled, only the replica branch of about ISS/2 may draw current
        self.assertLessEqual(values["idd_pre_ua"], values["iss_ua"], f"disabled supply current at {corner}")

    def test_tt(self):
        self.check_corner("tt")

    def test_ss_cold(self):
        self.check_corner("ss_cold")

    def test_ff_hot(self):
        self.check_corner("ff_hot")


if __name__ == "__main__":
    unittest.main(verbosity=2)
