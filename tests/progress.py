"""Test case that reports progress"""

import sys
import unittest


class ProgressCase(unittest.TestCase):
    """Print progress lines under the test's name in the verbose listing."""

    def setUp(self):
        self.reported = False

    def tearDown(self):
        if self.reported:
            print(file=sys.stderr, flush=True)

    def report(self, text):
        print(f"\n    {text}", end="", file=sys.stderr, flush=True)
        self.reported = True
