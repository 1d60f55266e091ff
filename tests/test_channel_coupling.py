"""Ring-to-ring coupling of the extracted channel"""

import os
import re
import subprocess
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tests"))

from progress import ProgressCase

NETLIST = os.path.join(ROOT, "build", "extracted", "channel.spice")
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


class ChannelCouplingTests(ProgressCase):
    def test_extracted_rings_stay_under_the_coupling_bound(self):
        self.report("extracting the channel with signoff extract")
        extraction = subprocess.run(["signoff", "extract", "signoff/channel.toml", "channel"],
                                    cwd=ROOT, capture_output=True, text=True)
        self.assertEqual(extraction.returncode, 0, extraction.stdout[-2000:] + extraction.stderr[-2000:])
        self.assertTrue(os.path.isfile(NETLIST), f"signoff extract wrote no {NETLIST}")

        self.report("summing the capacitance between ring A and ring B nets")
        result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "coupling.py"), NETLIST],
                                cwd=ROOT, capture_output=True, text=True)
        print(result.stdout, file=sys.stderr, flush=True)
        figures = dict(FIGURE.findall(result.stdout))
        self.assertIn("coupling_af", figures, result.stdout + result.stderr)
        self.report(f"coupling {figures['coupling_af']} aF over {figures.get('coupling_capacitors')} capacitors")
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)


if __name__ == "__main__":
    unittest.main()
