"""Resistor unit leaves in a series string"""

import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "tests", "leaf_resistor.tcl")
RC = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A", "libs.tech", "magic", "sky130A.magicrc")
LEAVES = ("res_unit", "res_dummy")
ROW = "set row {res_dummy res_unit res_unit res_unit res_unit res_dummy}\n"
PITCH = "set pitch 0.90\n"
ROOT_LINE = "set root [file normalize [file join [file dirname [info script]] ..]]\n"
MAGIC_COMPLAINTS = re.compile(r"contained format error|Unrecognized layer|First line in file must be", re.I)

sys.path.insert(0, os.path.join(ROOT, "tests"))

from progress import ProgressCase


def run_string(leaf_dir, script=SCRIPT):
    """Run the string check in Magic and return its RES lines and failure count."""
    environment = dict(os.environ, LEAF_DIR=leaf_dir)
    with tempfile.TemporaryDirectory() as work:
        environment["WORK_DIR"] = work
        try:
            run = subprocess.run(
                ["magic", "-dnull", "-noconsole", "-rcfile", RC, script],
                cwd=work, env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
        except subprocess.TimeoutExpired as error:
            raise AssertionError(f"the string check timed out: {error}") from None
    lines = [line for line in run.stdout.splitlines() if line.startswith("RES")]
    totals = [line for line in lines if line.startswith("RESISTOR FAILED")]
    if len(totals) != 1:
        raise AssertionError(f"the string check did not finish: {run.stdout[-1500:]} {run.stderr[-1500:]}")
    failures = int(totals[0].split()[-1])

    # Count Magic's own complaints about a leaf as failures
    for line in (run.stdout + run.stderr).splitlines():
        if MAGIC_COMPLAINTS.search(line):
            lines.append(f"RES MAGIC {line.strip()}")
            failures += 1
    return lines, failures


def copy_leaves(folder, names=LEAVES):
    for name in names:
        shutil.copy(os.path.join(ROOT, "leaf", f"{name}.mag"), folder)


def edit_leaf(folder, name, edit):
    path = os.path.join(folder, f"{name}.mag")
    with open(path) as stream:
        text = stream.read()
    changed = edit(text)
    if changed == text:
        raise AssertionError(f"the edit left {name}.mag unchanged")
    with open(path, "w") as stream:
        stream.write(changed)


def edited_script(folder, old, new):
    """Write a copy of the string check with one line changed."""
    with open(SCRIPT) as stream:
        text = stream.read()
    for line in (old, ROOT_LINE):
        if line not in text:
            raise AssertionError(f"the string check has no line {line.strip()!r}")
    text = text.replace(ROOT_LINE, f"set root {{{ROOT}}}\n").replace(old, new)
    path = os.path.join(folder, "leaf_resistor.tcl")
    with open(path, "w") as stream:
        stream.write(text)
    return path


def shift_rects(text, first_y, step):
    """Move every rect edge at or above first_y up by step internal units."""
    def moved(match):
        x1, y1, x2, y2 = map(int, match.groups())
        y1 += step if y1 >= first_y else 0
        y2 += step if y2 >= first_y else 0
        return f"rect {x1} {y1} {x2} {y2}"
    return re.sub(r"rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)", moved, text)


def widen_rects(text, last_x, step):
    """Move every rect edge at or beyond last_x right by step internal units."""
    def moved(match):
        x1, y1, x2, y2 = map(int, match.groups())
        x1 += step if x1 >= last_x else 0
        x2 += step if x2 >= last_x else 0
        return f"rect {x1} {y1} {x2} {y2}"
    return re.sub(r"rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)", moved, text)


class LeafResistorTests(ProgressCase):
    def run_case(self, folder, script=SCRIPT):
        lines, failures = run_string(folder, script)
        for line in lines:
            self.report(line)
        return lines, failures

    def assert_line(self, lines, start):
        self.assertTrue(any(line.startswith(start) for line in lines), f"no line starting {start!r} in {lines}")

    def test_drawn_string_passes(self):
        self.report("building four units and two dummies from the drawn leaves")
        lines, failures = self.run_case(os.path.join(ROOT, "leaf"))
        self.assertEqual(failures, 0)
        for expected in ("RES UNITS 4 OK", "RES SHORTED 2 OK", "RES CHAIN A to B through 4 units OK", "RES DRC 0 errors OK"):
            self.assertIn(expected, lines)
        self.assertEqual(sum(1 for line in lines if line.startswith("RES LEAF") and line.endswith(" OK")), 6)

    def test_three_units_fail_the_count(self):
        self.report("building a copy of the check with three units")
        with tempfile.TemporaryDirectory() as folder:
            script = edited_script(folder, ROW, "set row {res_dummy res_unit res_unit res_unit res_dummy}\n")
            lines, failures = self.run_case(os.path.join(ROOT, "leaf"), script)
        self.assertGreaterEqual(failures, 1)
        self.assertIn("RES COUNT 3 expected 4", lines)

    def test_five_units_fail_the_count(self):
        self.report("building a copy of the check with five units")
        with tempfile.TemporaryDirectory() as folder:
            script = edited_script(folder, ROW, "set row {res_dummy res_unit res_unit res_unit res_unit res_unit res_dummy}\n")
            lines, failures = self.run_case(os.path.join(ROOT, "leaf"), script)
        self.assertGreaterEqual(failures, 1)
        self.assertIn("RES COUNT 5 expected 4", lines)

    def test_a_unit_in_place_of_a_dummy_fails(self):
        self.report("building a string whose dummies are resistor units")
        with tempfile.TemporaryDirectory() as folder:
            copy_leaves(folder)
            shutil.copy(os.path.join(folder, "res_unit.mag"), os.path.join(folder, "res_dummy.mag"))
            lines, failures = self.run_case(folder)
        self.assertGreaterEqual(failures, 1)
        self.assertIn("RES COUNT 6 expected 4", lines)
        self.assertIn("RES SHORTED 0 expected 2", lines)

    def test_pitch_under_the_resistor_spacing_fails_drc(self):
        self.report("building a copy of the check at a pitch of 0.89 um (0.20 um between resistors)")
        with tempfile.TemporaryDirectory() as folder:
            script = edited_script(folder, PITCH, "set pitch 0.89\n")
            lines, failures = self.run_case(os.path.join(ROOT, "leaf"), script)
        self.assertGreaterEqual(failures, 1)
        self.assert_line(lines, "RES DRC ")
        self.assertNotIn("RES DRC 0 errors OK", lines)
        self.assert_line(lines, "RES DRC_RULE")

    def check_length_step(self, step):
        with tempfile.TemporaryDirectory() as folder:
            copy_leaves(folder)
            edit_leaf(folder, "res_unit", lambda text: shift_rects(text, 10793, step))
            lines, failures = self.run_case(folder)
        self.assertGreaterEqual(failures, 4)
        length = f"{51.965 + 0.005 * step:.3f}".rstrip("0")
        self.assertEqual(sum(1 for line in lines if line.startswith("RES LENGTH ") and f" l {length} expected 51.965" in line), 4)

    def test_body_one_grid_step_longer_fails_the_length(self):
        self.report("building a unit whose body is 5 nm longer")
        self.check_length_step(1)

    def test_body_one_grid_step_shorter_fails_the_length(self):
        self.report("building a unit whose body is 5 nm shorter")
        self.check_length_step(-1)

    def check_width_step(self, step):
        with tempfile.TemporaryDirectory() as folder:
            copy_leaves(folder)
            edit_leaf(folder, "res_unit", lambda text: widen_rects(text, 159, step))
            lines, failures = self.run_case(folder)
        self.assertGreaterEqual(failures, 4)
        width = f"{0.69 + 0.005 * step:.3f}"
        self.assertEqual(sum(1 for line in lines if line.startswith("RES DRAWN_WIDTH ") and f" w {width} " in line), 4)
        return lines, width

    def test_unit_one_grid_step_wider_fails_the_width(self):
        self.report("building a unit that is 5 nm wider, which the extraction calls the generic res_high_po")
        lines, width = self.check_width_step(1)
        self.assertEqual(sum(1 for line in lines if line.startswith("RES WIDTH ")), 4)
        self.assertIn("sky130_fd_pr__res_high_po w 0.695 expected sky130_fd_pr__res_high_po_0p69 w 0.69", "\n".join(lines))

    def test_unit_one_grid_step_narrower_fails_the_width(self):
        self.report("building a unit that is 5 nm narrower, which the extraction still calls 0p69")
        lines, width = self.check_width_step(-1)
        self.assertFalse(any(line.startswith("RES WIDTH ") for line in lines))

    def test_unit_three_grid_steps_narrower_fails_the_model(self):
        self.report("building a unit that is 15 nm narrower, which the extraction calls the generic res_high_po")
        lines, width = self.check_width_step(-3)
        self.assertEqual(sum(1 for line in lines if line.startswith("RES WIDTH ")), 4)
        self.assertIn("sky130_fd_pr__res_high_po w 0.675 expected sky130_fd_pr__res_high_po_0p69 w 0.69", "\n".join(lines))

    def test_wide_unit_fails_the_model(self):
        self.report("building a unit of the kit's 1.41 um width on the former pitch of 1.89 um")
        with tempfile.TemporaryDirectory() as folder:
            copy_leaves(folder)
            edit_leaf(folder, "res_unit", lambda text: widen_rects(text, 90, 144))
            script = edited_script(folder, PITCH, "set pitch 1.89\n")
            lines, failures = self.run_case(folder, script)
        self.assertGreaterEqual(failures, 4)
        self.assertEqual(sum(1 for line in lines if line.startswith("RES WIDTH ") and "sky130_fd_pr__res_high_po_1p41 w 1.41 " in line), 4)
        self.assertEqual(sum(1 for line in lines if line.startswith("RES DRAWN_WIDTH ") and " w 1.410 " in line), 4)

    def test_missing_leaves_fail(self):
        self.report("running on an empty leaf folder")
        with tempfile.TemporaryDirectory() as folder:
            lines, failures = self.run_case(folder)
        self.assertEqual(failures, 2)
        self.assertEqual(sum(1 for line in lines if line.startswith("RES MISSING_FILE")), 2)

    def test_missing_dummy_fails(self):
        self.report("running without the dummy leaf")
        with tempfile.TemporaryDirectory() as folder:
            copy_leaves(folder, ("res_unit",))
            lines, failures = self.run_case(folder)
        self.assertEqual(failures, 1)
        self.assert_line(lines, "RES MISSING_FILE")
        self.assertIn("res_dummy.mag", lines[0])

    def test_truncated_unit_fails(self):
        self.report("running on a unit cut off in its first rectangles")
        with tempfile.TemporaryDirectory() as folder:
            copy_leaves(folder)
            edit_leaf(folder, "res_unit", lambda text: text[:120])
            lines, failures = self.run_case(folder)
        self.assertGreaterEqual(failures, 1)
        self.assert_line(lines, "RES LEAF res_unit EXTENT")
        self.assertNotIn("RES LEAF res_unit EXTENT OK", lines)

    def test_unknown_layer_in_the_dummy_fails(self):
        self.report("running on a dummy whose metal1 section has an unknown layer name")
        with tempfile.TemporaryDirectory() as folder:
            copy_leaves(folder)
            edit_leaf(folder, "res_dummy", lambda text: text.replace("<< metal1 >>", "<< metalx >>"))
            lines, failures = self.run_case(folder)
        self.assertGreaterEqual(failures, 1)
        self.assert_line(lines, "RES LEAF res_dummy PAD low NO_METAL1")


if __name__ == "__main__":
    unittest.main()
