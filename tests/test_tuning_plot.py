"""Tuning curve picture tests"""

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PLOT = ROOT / "doc" / "tuning_plot.py"
sys.path.insert(0, str(ROOT / "tests"))
sys.path.insert(0, str(ROOT / "doc"))
from progress import ProgressCase
import tuning_plot


def post_log(levels_mv, fa, fb, extra=()):
    lines = ["nonlin worst: A at 1%"]
    for level, a, b in zip(levels_mv, fa, fb):
        name = f"{'m' if level < 0 else 'p' if level > 0 else ''}{abs(level):g}"
        lines.append(f"fa_{name}_mhz = {a:.9g}")
        lines.append(f"fb_{name}_mhz = {b:.9g}")
    return "\n".join(list(lines) + list(extra)) + "\n"


LEVELS = [-20, -15, -10, -5, 0, 5, 10, 15, 20]
FA = [5.5 + 0.01 * x + 0.0001 * x * x for x in LEVELS]
FB = [5.5 - 0.01 * x for x in LEVELS]


class PlotTests(ProgressCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def run_plot(self, text):
        log = Path(self.folder.name) / "post.log"
        log.write_text(text)
        svg = Path(self.folder.name) / "tuning.svg"
        if svg.exists():
            svg.unlink()
        run = subprocess.run([sys.executable, str(PLOT), str(log), str(svg), "made-up run"],
                             capture_output=True, text=True)
        return run, svg

    def test_curves_are_read_in_input_order(self):
        inputs, fa, fb = tuning_plot.read_curves_from_text(post_log(LEVELS[::-1], FA[::-1], FB[::-1]))
        self.report(f"inputs {inputs[0]} to {inputs[-1]} V")
        self.assertEqual(inputs, [level * 1e-3 for level in LEVELS])
        self.assertEqual([round(f / 1e6, 9) for f in fa], [round(f, 9) for f in FA])

    def test_picture_holds_both_panels(self):
        run, svg = self.run_plot(post_log(LEVELS, FA, FB))
        self.report(run.stdout.strip() or run.stderr.strip())
        self.assertEqual(run.returncode, 0, run.stderr)
        text = svg.read_text()
        self.assertEqual(text.count("<polyline"), 5)
        # c/b = 0.01 per mV for ring A: 7/120 of 100 percent, as the tuning tests work it by hand
        self.assertIn("ring A, nonlinearity 5.833%", text)
        self.assertIn("ring B, nonlinearity 0.000%", text)

    def test_garbled_figure_fails(self):
        run, svg = self.run_plot(post_log(LEVELS, FA, FB).replace("fa_p5_mhz = 5.5525", "fa_p5_mhz = 5.5x25"))
        self.report(f"exit {run.returncode}: {run.stderr.strip()}")
        self.assertEqual(run.returncode, 1)
        self.assertFalse(svg.exists())

    def test_ring_b_missing_a_plateau_fails(self):
        text = "\n".join(line for line in post_log(LEVELS, FA, FB).splitlines() if not line.startswith("fb_m5_"))
        run, svg = self.run_plot(text + "\n")
        self.report(f"exit {run.returncode}: {run.stderr.strip()}")
        self.assertEqual(run.returncode, 1)

    def test_stopped_ring_fails(self):
        run, _ = self.run_plot(post_log(LEVELS, FA, [0.0] + FB[1:]))
        self.report(f"exit {run.returncode}: {run.stderr.strip()}")
        self.assertEqual(run.returncode, 1)

    def test_missing_log_fails(self):
        run = subprocess.run([sys.executable, str(PLOT), str(Path(self.folder.name) / "none.log"),
                              str(Path(self.folder.name) / "x.svg"), "t"], capture_output=True, text=True)
        self.report(f"exit {run.returncode}: {run.stderr.strip()}")
        self.assertEqual(run.returncode, 1)


if __name__ == "__main__":
    unittest.main()
