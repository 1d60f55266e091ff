"""Table code of the corner crossings study"""

import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests"))
from progress import ProgressCase


class SelfTests(ProgressCase):
    def test_table_code_on_made_up_figures(self):
        """studies/crossings/run.sh --self-test checks its verdicts on figures that it writes itself."""
        run = subprocess.run(["bash", "studies/crossings/run.sh", "--self-test"], cwd=ROOT,
                             capture_output=True, text=True)
        cases = [line for line in run.stdout.splitlines() if line.startswith(("pass ", "FAIL "))]
        self.report(f"{len(cases)} cases, {run.stdout.strip().splitlines()[-1] if run.stdout.strip() else 'no output'}")
        self.assertEqual(run.returncode, 0, run.stdout[-2000:] + run.stderr[-2000:])
        self.assertGreaterEqual(len(cases), 19)
        self.assertFalse([line for line in cases if line.startswith("FAIL ")])
        self.assertIn("self-test: 0 failed", run.stdout)


if __name__ == "__main__":
    unittest.main()
