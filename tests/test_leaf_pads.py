"""Leaf pads against the package geometry"""

import os
import shutil
import subprocess
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RC = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A", "libs.tech", "magic", "sky130A.magicrc")


def run_pads(leaf_dir):
    """Run the pad probe in Magic and return its PAD lines and failure count."""
    environment = dict(os.environ, LEAF_DIR=leaf_dir)
    with tempfile.TemporaryDirectory() as work:
        run = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", RC, os.path.join(ROOT, "tests", "leaf_pads.tcl")],
            cwd=work, env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
    lines = [line for line in run.stdout.splitlines() if line.startswith("PAD")]
    totals = [line for line in lines if line.startswith("PADS FAILED")]
    if len(totals) != 1:
        raise AssertionError(f"the pad probe did not finish: {run.stdout[-1500:]} {run.stderr[-1500:]}")
    return lines, int(totals[0].split()[-1])


class LeafPadTests(unittest.TestCase):
    def test_drawn_pads_sit_where_the_package_expects(self):
        print("leaf pads: probing the drawn finger cells", flush=True)
        lines, failures = run_pads(os.path.join(ROOT, "leaf"))
        print("\n".join(lines), flush=True)
        self.assertEqual(failures, 0)
        self.assertEqual(sum(1 for line in lines if line.endswith(" OK")), 69)

    def test_a_cell_without_its_drain_pad_fails(self):
        print("leaf pads: probing a copy with one drain pad removed", flush=True)
        with tempfile.TemporaryDirectory() as leaves:
            for name in os.listdir(os.path.join(ROOT, "leaf")):
                shutil.copy(os.path.join(ROOT, "leaf", name), leaves)
            path = os.path.join(leaves, "nfet_w4_l4.mag")
            with open(path) as stream:
                text = stream.read()
            cut = "<< metal1 >>\n"
            self.assertIn(cut, text)
            head, tail = text.split(cut)
            kept = [line for line in tail.splitlines(True) if not line.startswith(("rect 957 ", "rect 1002 "))]
            with open(path, "w") as stream:
                stream.write(head + cut + "".join(kept))
            lines, failures = run_pads(leaves)
        self.assertGreaterEqual(failures, 1)
        self.assertIn("PAD nfet_w4_l4 D NO_METAL1", "\n".join(lines))

    def test_missing_leaves_fail(self):
        print("leaf pads: probing an empty leaf folder", flush=True)
        with tempfile.TemporaryDirectory() as leaves:
            lines, failures = run_pads(leaves)
        self.assertEqual(failures, 23)


if __name__ == "__main__":
    unittest.main()
