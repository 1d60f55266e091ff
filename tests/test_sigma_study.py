"""Sigma study tests"""

import math
import os
import sys
import tempfile
import threading
import unittest
from pathlib import Path

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "sizing"))
sys.path.insert(0, os.path.join(ROOT, "tests"))

import sigma_study as study
from progress import ProgressCase
from sigma_study import StudyError

# A channel of one stage a ring, as xschem writes it
NETLIST = """** sch_path: channel.sch
.subckt channel VDD VSS INP INN IREF EN OUTA_P OUTA_N OUTB_P OUTB_N
*.PININFO VDD:B VSS:B
xgm INP INN TG_A TG_B VDD VSS gm
xringa OUTA_P OUTA_N EN TG_A VBIAS_A VDD VSS ring
xringb OUTB_P OUTB_N EN TG_B VBIAS_B VDD VSS ring
XMB IREF IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=8 W=2 nf=1 m=2
.ends

.subckt gm INP INN TG_A TG_B VDD VSS
XMINA TG_A INN SA VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=4 nf=1 m=16
XMINB TG_B INP SB VDD sky130_fd_pr__pfet_g5v0d10v5 L=4 W=4 nf=1 m=16
XR1 SA SB VSS sky130_fd_pr__res_high_po_0p69 L=52.66 mult=1 m=1
XMDA1 TG_A TG_A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=8 W=2 nf=1 m=4
XMDB1 TG_B TG_B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=8 W=2 nf=1 m=4
.ends

.subckt ring OUTP OUTN EN TAIL_GATE VBIAS VDD VSS
x1 OUTN OUTP OUTP OUTN VBIAS TAIL_GATE T1 VDD VSS stage
XMS1 T1 EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 m=1
XMREP1 VBIAS VBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=16 W=1 nf=1 m=3
XMMR1 VBIAS TAIL_GATE R1 VSS sky130_fd_pr__nfet_g5v0d10v5 L=8 W=2 nf=1 m=4
XMMR4 R1 TAIL_GATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=8 W=2 nf=1 m=4
.ends

.subckt stage INP INN OUTP OUTN VBIAS TAIL_GATE TAIL_SOURCE VDD VSS
XM3 OUTN VBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=8 W=1 nf=1 m=1
XM4 OUTP VBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=8 W=1 nf=1 m=1
XM1 OUTN INP CS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=4 nf=1 m=2
XM2 OUTP INN CS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=4
+ nf=1 m=2
XM5 CS TAIL_GATE TAIL_SOURCE VSS sky130_fd_pr__nfet_g5v0d10v5 L=8 W=2 nf=1 m=2
.ends
"""

GROUPS = [
    study.Group("pair", "input pair", ["xgm.xmina", "xgm.xminb"]),
    study.Group("diode", "output diodes", ["xgm.xmd??"]),
    study.Group("tail", "tail units", ["xringa.x?.xm5", "xringb.x?.xm5"]),
    study.Group("rest", "everything else", ["xmb", "xring?.xms1", "xring?.xmrep1", "xring?.xmmr?",
                                            "xring?.x1.xm[1234]"]),
]


def devices(text=NETLIST):
    return study.flatten(study.read_netlist(text))


def line_of(lines, name):
    found = [line for line in lines if line.split()[0] == name]
    if len(found) != 1:
        raise AssertionError(f"{name} is written {len(found)} times")
    return found[0]


def write_waves(path, ring_a, ring_b, stop=study.STOP, step=2e-9):
    """Write a wrdata file with sines of frequencies ring_a and ring_b (0 for a flat line)."""
    lines = []
    for index in range(int(round(stop / step)) + 1):
        time = index * step
        row = [time]
        for frequency in (ring_a, ring_b):
            half = 0.4 * math.sin(2 * math.pi * frequency * time) if frequency else 1e-6
            row += [2.7 + half, 2.7 - half]
        lines.append(" ".join(f"{value:.12e}" for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


class DeckCase(ProgressCase):
    def test_flatten_names_and_nodes(self):
        flat = devices()
        names = [device.name for device in flat]
        self.report(f"{len(flat)} kit devices: {' '.join(names[:4])} ...")
        self.assertIn("xringa.x1.xm5", names)
        self.assertIn("xringb.x1.xm5", names)
        tail = study.find(flat, "xringa.x1.xm5")
        self.assertEqual(tail.nodes, ["xringa.x1.cs", "tg_a", "xringa.t1", "0"])
        pair = study.find(flat, "xringb.x1.xm2")
        self.assertEqual(dict(pair.params)["nf"], "1")

    def test_mult_right_after_m(self):
        line = study.with_mult(study.find(devices(), "xgm.xmina"))
        self.report(line)
        self.assertTrue(line.endswith("l=4 w=4 nf=1 m=16 mult=16"), line)
        line = study.with_mult(study.find(devices(), "xgm.xmina"), study.OFF)
        self.report(line)
        self.assertTrue(line.endswith("nf=1 m=16 mult=1.6e+09"), line)

    def test_mult_added_without_m(self):
        device = study.Device("xa", ["d", "g", "s", "b"], "sky130_fd_pr__nfet_g5v0d10v5", [("l", "8"), ("w", "2")])
        line = study.with_mult(device, 3)
        self.report(line)
        self.assertEqual(line, "xa d g s b sky130_fd_pr__nfet_g5v0d10v5 l=8 w=2 mult=3")

    def test_resistor_left_alone(self):
        lines = study.device_lines(devices())
        line = line_of(lines, "xgm.xr1")
        self.report(line)
        self.assertEqual(line, "xgm.xr1 xgm.sa xgm.sb 0 sky130_fd_pr__res_high_po_0p69 l=52.66 mult=1 m=1")

    def test_every_fet_gets_mult(self):
        lines = study.device_lines(devices())
        fets = [line for line in lines if "fet_g5v0d10v5" in line]
        self.report(f"{len(fets)} fet lines, each with one mult")
        self.assertEqual(len(fets), 23)
        for line in fets:
            self.assertEqual(line.count(" mult="), 1, line)
            tokens = line.split()
            self.assertTrue(tokens[-2].startswith("m=") and tokens[-1] == "mult=" + tokens[-2][2:], line)

    def test_group_factor_only_on_named_instances(self):
        flat = devices()
        members = study.group_members(flat, GROUPS)
        factors = study.group_factors(flat, members, ["tail"])
        lines = study.device_lines(flat, factors)
        self.report("tail carries mismatch: " + " ".join(members["tail"]))
        self.assertTrue(line_of(lines, "xringa.x1.xm5").endswith("m=2 mult=2"))
        self.assertTrue(line_of(lines, "xringb.x1.xm5").endswith("m=2 mult=2"))
        for name in ("xringa.x1.xm1", "xringb.x1.xm2", "xgm.xmina", "xmb", "xringa.xmrep1"):
            self.assertIn(" mult=", line_of(lines, name))
            self.assertRegex(line_of(lines, name), r"mult=\d(\.\d+)?e\+0[89]$")

    def test_group_factor_one_ring_only(self):
        flat = devices()
        lines = study.device_lines(flat, {"xringa.x1.xm5": study.OFF})
        self.report(line_of(lines, "xringa.x1.xm5"))
        self.assertTrue(line_of(lines, "xringa.x1.xm5").endswith("m=2 mult=2e+08"))
        self.assertTrue(line_of(lines, "xringb.x1.xm5").endswith("m=2 mult=2"))

    def test_factor_on_unknown_or_resistor_fails(self):
        flat = devices()
        for factors in ({"xringc.x1.xm5": 1}, {"xgm.xr1": study.OFF}):
            with self.assertRaises(StudyError) as caught:
                study.device_lines(flat, factors)
            self.report(str(caught.exception))

    def test_groups_split_the_fets(self):
        members = study.group_members(devices(), GROUPS)
        self.report(", ".join(f"{key} {len(names)}" for key, names in members.items()))
        self.assertEqual(members["diode"], ["xgm.xmda1", "xgm.xmdb1"])
        self.assertEqual(sum(len(names) for names in members.values()), 23)

    def test_group_overlap_missing_or_empty_fails(self):
        flat = devices()
        cases = {
            "overlap": GROUPS + [study.Group("again", "again", ["xgm.xmina"])],
            "missing": GROUPS[:-1],
            "empty": GROUPS + [study.Group("none", "none", ["xgm.xnothing"])],
        }
        for name, groups in cases.items():
            with self.assertRaises(StudyError) as caught:
                study.group_members(flat, groups)
            self.report(f"{name}: {caught.exception}")

    def test_project_groups_patterns(self):
        names = [pattern for group in study.GROUPS for pattern in group.patterns]
        self.report(f"{len(study.GROUPS)} groups, {len(names)} patterns")
        self.assertEqual(len(names), len(set(names)))
        self.assertNotIn(study.ALL_ON, [group.key for group in study.GROUPS])


class ChannelNetlistCase(ProgressCase):
    """The project's groups against the channel netlist that make netlists writes."""

    def setUp(self):
        super().setUp()
        if not study.NETLIST.exists():
            self.skipTest(f"{study.NETLIST} is not built")
        self.devices = study.flatten(study.read_netlist(study.NETLIST.read_text()))

    def test_groups_split_the_channel(self):
        members = study.group_members(self.devices)
        self.report(", ".join(f"{key} {len(names)}" for key, names in members.items()))
        self.assertEqual(members["gm_diode"], ["xgm.xmpd1", "xgm.xmpd2"])
        self.assertEqual(members["bias"], ["xbias.xmnr", "xbias.xmnm"])
        switches = [name for name in members["switch"] if ".xmsl" in name]
        self.assertEqual(len(switches), 16)
        fets = [device for device in self.devices if device.cell in study.FETS]
        self.assertEqual(sum(len(names) for names in members.values()), len(fets))

    def test_load_switches_in_no_group_fail(self):
        groups = [group._replace(patterns=[pattern for pattern in group.patterns if ".xmsl" not in pattern])
                  for group in study.GROUPS]
        with self.assertRaises(StudyError) as caught:
            study.group_members(self.devices, groups)
        self.report(str(caught.exception)[:90] + " ...")
        self.assertIn("fets in no group: xringa.xmsl1", str(caught.exception))

    def test_diode_in_two_groups_fails(self):
        groups = [group._replace(patterns=group.patterns + ["xgm.xmpd?"]) if group.key == "bias" else group
                  for group in study.GROUPS]
        with self.assertRaises(StudyError) as caught:
            study.group_members(self.devices, groups)
        self.report(str(caught.exception))
        self.assertIn("xgm.xmpd1 is in groups gm_diode and bias", str(caught.exception))


class DeckTextCase(ProgressCase):
    def test_sample_deck(self):
        corner = study.CORNERS["ss_cold"]
        text = study.deck("title", corner, ["xa d g s b cell"], "ss_mm", seed=7, pdk_root="/pdk")
        lines = text.splitlines()
        self.report(f"{len(lines)} lines, section {lines[1].split()[-1]}, {lines[2]}, {lines[3]}")
        self.assertEqual(lines[0], "* title")
        self.assertEqual(lines[1], ".lib /pdk/sky130A/libs.tech/combined/sky130.lib.spice ss_mm")
        for wanted in (".temp -40", ".param vdd=3", ".options reltol=1e-4 rshunt=1e12", "xa d g s b cell",
                       "iref vdd iref 1e-06", "ven en 0 pwl(0 0 1e-07 0 1.01e-07 {vdd})",
                       "caload_p outa_p 0 1e-14", "cbload_n outb_n 0 1e-14", "set num_threads=1",
                       "setseed 7", "mc_source", "tran 5e-10 3e-06 0 5e-10",
                       "wrdata waves.txt v(outa_p) v(outa_n) v(outb_p) v(outb_n)"):
            self.assertIn(wanted, lines)
        self.assertLess(lines.index("setseed 7"), lines.index("mc_source"))
        self.assertLess(lines.index("mc_source"), lines.index("tran 5e-10 3e-06 0 5e-10"))

    def test_deterministic_deck_and_offset(self):
        corner = study.CORNERS["tt"]
        text = study.deck("title", corner, [], "tt", offset=1e-3, supply=True, pdk_root="/pdk")
        self.report("no setseed, offset split over both inputs at VDD/2 - 0.3 V, i(vdd) written")
        self.assertNotIn("setseed", text)
        self.assertNotIn("mc_source", text)
        self.assertIn("vinp inp 0 {vdd/2 - 0.3 + 0.0005}", text)
        self.assertIn("vinn inn 0 {vdd/2 - 0.3 - 0.0005}", text)
        self.assertIn("v(outb_n) i(vdd)", text)

    def test_missing_kit_fails(self):
        saved = os.environ.pop("PDK_ROOT", None)
        try:
            with self.assertRaises(StudyError) as caught:
                study.deck("title", study.CORNERS["tt"], [], "tt")
            self.report(str(caught.exception))
        finally:
            if saved is not None:
                os.environ["PDK_ROOT"] = saved


class NetlistFailureCase(ProgressCase):
    def check_fails(self, name, text, words):
        with self.assertRaises(StudyError) as caught:
            devices(text)
        self.report(f"{name}: {caught.exception}")
        self.assertIn(words, str(caught.exception))

    def test_unreadable_lines(self):
        self.check_fails("bare resistor", NETLIST.replace("XMB IREF", "R9 IREF VSS 1k\nXMB IREF"),
                         "cannot flatten")
        self.check_fails("spaced parameter", NETLIST.replace("W=2 nf=1 m=2\n.ends", "W = 2 nf=1 m=2\n.ends"),
                         "must follow")
        self.check_fails("empty parameter", NETLIST.replace("W=2 nf=1 m=2\n.ends", "W= nf=1 m=2\n.ends"),
                         "does not parse")
        self.check_fails("fet with one node", NETLIST.replace("XMB IREF IREF VSS VSS", "XMB IREF"),
                         "needs 4 nodes")
        self.check_fails("instance without nodes", NETLIST.replace("XMB IREF IREF VSS VSS", "XMB"),
                         "needs a name, nodes and a cell")
        self.check_fails("parameter between nodes", NETLIST.replace("XMS1 T1 EN", "XMS1 T1 m=2 EN"),
                         "must follow")
        self.check_fails("lone continuation", "+ m=2\n" + NETLIST, "continues nothing")
        self.check_fails("include line", NETLIST.replace(".subckt gm", ".include x.spice\n.subckt gm"),
                         "cannot flatten")

    def test_broken_structure(self):
        self.check_fails("missing .ends", NETLIST.rstrip().rsplit(".ends", 1)[0], "no .ends")
        self.check_fails("unknown cell", NETLIST.replace("VSS stage", "VSS stage2"), "neither")
        self.check_fails("too few nodes", NETLIST.replace("T1 VDD VSS stage", "T1 VDD stage"), "nodes for")
        self.check_fails("no top cell", NETLIST.replace(".subckt channel", ".subckt chan"), "no subcircuit channel")
        self.check_fails("wrong ports", NETLIST.replace("OUTB_P OUTB_N\n*.PININFO", "OUTB_P OUTB\n*.PININFO"),
                         "ports")
        self.check_fails("instance outside", "XM9 a b c d sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1\n" + NETLIST,
                         "outside")

    def test_bad_multiplier(self):
        for name, text, words in (
                ("m not a number", NETLIST.replace("m=16\nXMINB", "m=abc\nXMINB"), "not a number"),
                ("m not whole", NETLIST.replace("m=16\nXMINB", "m=2.5\nXMINB"), "whole"),
                ("mult differs", NETLIST.replace("m=16\nXMINB", "m=16 mult=4\nXMINB"), "differs"),
                ("mult garbled", NETLIST.replace("m=16\nXMINB", "m=16 mult=1x6\nXMINB"), "differs")):
            with self.assertRaises(StudyError) as caught:
                study.device_lines(devices(text))
            self.report(f"{name}: {caught.exception}")
            self.assertIn(words, str(caught.exception))

    def test_equal_mult_is_kept_once(self):
        flat = devices(NETLIST.replace("m=16\nXMINB", "m=16 mult=16\nXMINB"))
        line = line_of(study.device_lines(flat), "xgm.xmina")
        self.report(line)
        self.assertTrue(line.endswith("m=16 mult=16"))


class StatisticsCase(ProgressCase):
    def test_mean_and_sample_sigma(self):
        mean, sigma = study.mean_sigma([1.0, 2.0, 3.0, 4.0])
        self.report(f"1, 2, 3, 4: mean {mean}, sigma {sigma:.6f} (sample), population would be 1.118034")
        self.assertAlmostEqual(mean, 2.5)
        self.assertAlmostEqual(sigma, math.sqrt(5 / 3), places=12)

    def test_sigma_of_hand_numbers(self):
        mean, sigma = study.mean_sigma([0.5, -0.3, 0.1])
        self.report(f"0.5, -0.3, 0.1: mean {mean:.6f}, sigma {sigma:.6f}")
        self.assertAlmostEqual(mean, 0.1)
        self.assertAlmostEqual(sigma, 0.4, places=12)

    def test_too_few_or_bad_samples_fail(self):
        for values in ([1.0], [], [1.0, float("nan")], [float("inf"), 2.0]):
            with self.assertRaises(StudyError) as caught:
                study.mean_sigma(values)
            self.report(f"{values}: {caught.exception}")

    def test_root_sum_square(self):
        self.report("3 and 4 give 5 in both orders")
        self.assertAlmostEqual(study.root_sum_square([3.0, 4.0]), 5.0)
        self.assertAlmostEqual(study.root_sum_square([4.0, 3.0]), 5.0)
        self.assertAlmostEqual(study.root_sum_square([0.66, 0.39, 0.5]), math.sqrt(0.66**2 + 0.39**2 + 0.5**2))
        with self.assertRaises(StudyError):
            study.root_sum_square([])

    def test_error_pct(self):
        self.report("8.1 against 7.9 MHz is +2.5%, and -2.5% the other way")
        self.assertAlmostEqual(study.error_pct(8.1e6, 7.9e6), 2.5)
        self.assertAlmostEqual(study.error_pct(7.9e6, 8.1e6), -2.5)

    def test_summary_lines(self):
        results = {"a": [1.0, 3.0], "b": [0.0, 4.0], study.ALL_ON: [1.0, 6.0]}
        lines = study.summarise(results, ["a", "b", study.ALL_ON])
        self.report(" | ".join(lines))
        figures = dict(line.split(" = ") for line in lines)
        self.assertAlmostEqual(float(figures["a_sigma_pct"]), math.sqrt(2), places=4)
        self.assertAlmostEqual(float(figures["b_sigma_pct"]), math.sqrt(8), places=4)
        self.assertAlmostEqual(float(figures["rss_of_shares_pct"]), math.sqrt(10), places=4)
        self.assertAlmostEqual(float(figures["all_on_3sigma_pct"]), 3 * 5 / math.sqrt(2), places=3)
        self.assertAlmostEqual(float(figures["all_on_abs_mean_plus_3sigma_pct"]), 3.5 + 3 * 5 / math.sqrt(2), places=3)
        self.assertNotIn("superposition_rms_pct", figures)

    def test_superposition(self):
        results = {group.key: [0.0, 0.0, 0.0] for group in study.GROUPS}
        results["gm_tail"] = [0.2, -0.1, 0.3]
        results["replica"] = [0.1, 0.1, -0.2]
        results[study.ALL_ON] = [0.3, 0.1, 0.1]
        rms, largest = study.superposition(results)
        self.report(f"residuals 0, 0.1, 0: rms {rms:.5f}, largest {largest:.5f}")
        self.assertAlmostEqual(rms, math.sqrt(0.01 / 3))
        self.assertAlmostEqual(largest, 0.1)
        for residuals in ([0.2, 0.0, 0.05], [0.05, 0.0, -0.2]):
            results[study.ALL_ON] = [0.3 + residuals[0], 0.0 + residuals[1], 0.1 + residuals[2]]
            largest = study.superposition(results)[1]
            self.report(f"residuals {residuals}: largest {largest:.5f}")
            self.assertAlmostEqual(largest, 0.2)
        figures = dict(line.split(" = ") for line in study.summarise(results, list(results)))
        self.assertIn("superposition_rms_pct", figures)
        results[study.ALL_ON] = [0.3, 0.1]
        with self.assertRaises(StudyError) as caught:
            study.superposition(results)
        self.report(str(caught.exception))

    def test_window_average(self):
        value = study.window_average([0, 1, 2, 4], [0.0, 2.0, 2.0, 4.0], 0, 3)
        self.report(f"ramp and step over 4 s: {value}")
        self.assertAlmostEqual(value, (1 + 2 + 6) / 4)
        with self.assertRaises(StudyError):
            study.window_average([0, 1], [1.0, 1.0], 1, 1)


class StudyRunCase(ProgressCase):
    def fake(self, zero=None):
        calls = []
        lock = threading.Lock()

        def run(key, seed):
            with lock:
                calls.append((key, seed))
            if (key, seed) == zero:
                return 0.0, 8e6
            return 8e6 * (1 + seed * 1e-3), 8e6

        return run, calls

    def test_collects_in_seed_order(self):
        run, calls = self.fake()
        results = study.run_study(["a", "b"], [1, 2, 3], run, 2, report=lambda line: None)
        self.report(f"{len(calls)} fake runs: a {[round(value, 5) for value in results['a']]}")
        self.assertEqual(len(calls), 6)
        expected = [study.error_pct(8e6 * (1 + seed * 1e-3), 8e6) for seed in (1, 2, 3)]
        self.assertEqual(results["a"], expected)
        self.assertEqual(results["b"], expected)

    def test_zero_reading_stops_the_study(self):
        run, calls = self.fake(zero=("a", 2))
        lines = []
        with self.assertRaises(StudyError) as caught:
            study.run_study(["a", "b"], list(range(1, 21)), run, 1, report=lines.append)
        self.report(f"{caught.exception}; {len(calls)} of 40 runs started")
        self.assertIn("a seed 2", str(caught.exception))
        self.assertLess(len(calls), 40)
        self.assertEqual(len(lines), 1)

    def test_zero_ring_b_stops_the_study(self):
        def run(key, seed):
            return (8e6, 0.0) if seed == 3 else (8e6, 8e6)

        with self.assertRaises(StudyError) as caught:
            study.run_study(["a"], [1, 2, 3, 4], run, 2, report=lambda line: None)
        self.report(str(caught.exception))

    def test_run_error_is_raised(self):
        def run(key, seed):
            if seed == 2:
                raise StudyError("ngspice failed with status 1")
            return 8e6, 8e6

        with self.assertRaises(StudyError) as caught:
            study.run_study(["a"], [1, 2, 3], run, 2, report=lambda line: None)
        self.report(str(caught.exception))


class WaveformCase(ProgressCase):
    def setUp(self):
        super().setUp()
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "waves.txt")

    def tearDown(self):
        self.folder.cleanup()
        super().tearDown()

    def test_two_rings_measured(self):
        write_waves(self.path, 8e6, 8.08e6)
        fa, fb = study.ring_frequencies(self.path)
        self.report(f"8 and 8.08 MHz sines read {fa / 1e6:.5f} and {fb / 1e6:.5f} MHz")
        self.assertAlmostEqual(fa / 8e6, 1, places=4)
        self.assertAlmostEqual(fb / 8.08e6, 1, places=4)

    def test_flat_ring_fails(self):
        for ring_a, ring_b, name in ((8e6, 0, "B"), (0, 8e6, "A")):
            write_waves(self.path, ring_a, ring_b)
            with self.assertRaises(StudyError) as caught:
                study.ring_frequencies(self.path)
            self.report(str(caught.exception))
            self.assertIn(f"ring {name} does not oscillate", str(caught.exception))

    def test_error_in_log_fails(self):
        study.check_log("Circuit: * title\nDoing analysis at TEMP = -40\n", "log")
        for text in ("Error on line 12 : bknob0 a b i=\n", "  error: no such vector v(outa_p)\n"):
            with self.assertRaises(StudyError) as caught:
                study.check_log(text, "log")
            self.report(str(caught.exception))

    def test_short_run_fails(self):
        write_waves(self.path, 8e6, 8e6, stop=2e-6)
        with self.assertRaises(StudyError) as caught:
            study.ring_frequencies(self.path)
        self.report(str(caught.exception))
        self.assertIn("before", str(caught.exception))

    def test_missing_or_garbled_file_fails(self):
        with self.assertRaises(StudyError) as caught:
            study.ring_frequencies(self.path)
        self.report(str(caught.exception))
        write_waves(self.path, 8e6, 8e6)
        text = Path(self.path).read_text().splitlines()
        text[100] = text[100].replace("e", "x", 1)
        Path(self.path).write_text("\n".join(text) + "\n")
        with self.assertRaises(StudyError) as caught:
            study.ring_frequencies(self.path)
        self.report(str(caught.exception))
        write_waves(self.path, 8e6, 8e6)
        text = Path(self.path).read_text().splitlines()
        text.insert(200, text[200])
        Path(self.path).write_text("\n".join(text) + "\n")
        with self.assertRaises(StudyError) as caught:
            study.ring_frequencies(self.path)
        self.report(str(caught.exception))


class KnobCase(ProgressCase):
    currents = {"replica_feed": 1e-6, "tail_current": 2e-6, "one_tail_current": 2e-6,
                "common_current": 1e-6, "gm_tail_current": 1e-6}

    def knob(self, name, amount):
        changed, extra, offset = study.knob_changes(devices(), name, amount, self.currents)
        self.report(f"{name} {amount:+g}: " + (" | ".join(extra) or f"offset {offset} V"))
        return changed, extra, offset

    def test_replica_feed_across_the_mirror(self):
        _, extra, offset = self.knob("replica_feed", 1.0)
        self.assertEqual(extra, ["iknob vbias_a 0 1.000000e-08"])
        self.assertEqual(offset, 0)

    def test_tail_current_on_each_tail(self):
        _, extra, _ = self.knob("tail_current", -1.0)
        self.assertEqual(extra, ["bknob0 xringa.x1.cs xringa.t1 i=-2.000000e-08*v(en)/3"])
        _, extra, _ = self.knob("one_tail_current", 0.5)
        self.assertEqual(extra, ["bknob xringa.x1.cs xringa.t1 i=1.000000e-08*v(en)/3"])

    def test_common_current_into_diode(self):
        _, extra, _ = self.knob("common_current", 1.0)
        self.assertEqual(extra, ["iknob vdd tg_a 1.000000e-08"])

    def test_gm_tail_from_supply_into_source(self):
        text = NETLIST.replace("XMINA TG_A INN SA VDD", "XMTA1 TA1 VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 "
                               "L=8 W=4 nf=1 m=8\nXMTA2 SA VSS TA1 VDD sky130_fd_pr__pfet_g5v0d10v5 "
                               "L=8 W=4 nf=1 m=8\nXMINA TG_A INN SA VDD")
        _, extra, _ = study.knob_changes(devices(text), "gm_tail_current", 2.0, self.currents)
        self.report(" | ".join(extra))
        self.assertEqual(extra, ["iknob vdd xgm.sa 2.000000e-08"])

    def test_replica_vt_moves_ring_a_loads_only(self):
        changed, extra, _ = self.knob("replica_vt", 1.0)
        self.assertEqual(extra, ["vknob vbias_a vbias_a_shifted 1.000000e-03"])
        self.assertEqual(study.find(changed, "xringa.x1.xm3").nodes[1], "vbias_a_shifted")
        self.assertEqual(study.find(changed, "xringa.x1.xm4").nodes[1], "vbias_a_shifted")
        self.assertEqual(study.find(changed, "xringb.x1.xm3").nodes[1], "vbias_b")
        self.assertEqual(study.find(changed, "xringa.xmrep1").nodes[1], "vbias_a")

    def test_one_load_vt_moves_one_load(self):
        changed, extra, _ = self.knob("one_load_vt", -1.0)
        self.assertEqual(extra, ["vknob vbias_a vbias_a_shifted -1.000000e-03"])
        self.assertEqual(study.find(changed, "xringa.x1.xm3").nodes[1], "vbias_a_shifted")
        self.assertEqual(study.find(changed, "xringa.x1.xm4").nodes[1], "vbias_a")

    def test_input_offset(self):
        _, extra, offset = self.knob("input_offset", -1.0)
        self.assertEqual(extra, [])
        self.assertAlmostEqual(offset, -1e-3)

    def test_missing_devices_or_knob_fail(self):
        without_tails = NETLIST.replace("XM5 CS", "XM6 CS")
        flat = study.flatten(study.read_netlist(without_tails))
        for knob in ("tail_current", "one_tail_current", "gm_tail_current", "nothing"):
            with self.assertRaises(StudyError) as caught:
                study.knob_changes(flat, knob, 1.0, self.currents)
            self.report(str(caught.exception))

    def test_sensitivity_slope(self):
        measured = {"nominal": 0.01}
        for knob in study.KNOBS:
            measured[f"{knob.key}_plus"] = 0.01 + 0.5
            measured[f"{knob.key}_minus"] = 0.01 - 0.3
        figures = dict(line.split(" = ") for line in study.sensitivity_lines(measured, 0.5))
        self.report(f"step 0.5, +0.5 and -0.3: central {figures['replica_feed_pct_per_pct']}, "
                    f"sides {figures['replica_feed_plus_pct_per_pct']} and {figures['replica_feed_minus_pct_per_pct']}")
        self.assertAlmostEqual(float(figures["replica_feed_pct_per_pct"]), 0.8)
        self.assertAlmostEqual(float(figures["replica_feed_plus_pct_per_pct"]), 1.0)
        self.assertAlmostEqual(float(figures["replica_feed_minus_pct_per_pct"]), 0.6)
        self.assertAlmostEqual(float(figures["input_offset_pct_per_mv"]), 0.8)

    def test_missing_run_fails(self):
        with self.assertRaises(StudyError) as caught:
            study.sensitivity_lines({"nominal": 0.0, "replica_feed_plus": 0.8})
        self.report(str(caught.exception)[:70] + " ...")

    def test_tail_to_replica(self):
        ratio = study.tail_to_replica({"tail_current": 1.6e-6, "replica_feed": 0.79e-6})
        self.report(f"1.6 uA a tail unit on 0.79 uA in the replica: {ratio:.4f}")
        self.assertAlmostEqual(ratio, 1.6 / 0.79)

    def test_operating_currents_parse(self):
        probes = {"replica_feed": "@m.xringa.xmmr1.msky130_fd_pr__nfet_g5v0d10v5"}
        good = "@m.xringa.xmmr1.msky130_fd_pr__nfet_g5v0d10v5[id] = 9.876e-07\n"
        self.assertAlmostEqual(study.parse_currents(good, probes)["replica_feed"], 9.876e-7)
        for name, text in (("missing", "v(a) = 1\n"), ("twice", good + good),
                           ("garbled", good.replace("9.876e-07", "9.8x6e-07")),
                           ("zero", good.replace("9.876e-07", "0"))):
            with self.assertRaises(StudyError) as caught:
                study.parse_currents(text, probes)
            self.report(f"{name}: {caught.exception}")


class CommandLineCase(ProgressCase):
    def test_bad_options_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            netlist = os.path.join(folder, "channel.spice")
            Path(netlist).write_text(NETLIST)
            for arguments in (["--netlist", os.path.join(folder, "none.spice")],
                              ["--netlist", netlist, "--samples", "1"],
                              ["--netlist", netlist, "--workers", "5"],
                              ["--netlist", netlist, "--workers", "0"],
                              ["--netlist", netlist, "--groups", "nothing"]):
                status = study.main(arguments)
                self.report(f"{' '.join(arguments[2:]) or 'missing netlist'}: status {status}")
                self.assertEqual(status, 1)


if __name__ == "__main__":
    unittest.main()
