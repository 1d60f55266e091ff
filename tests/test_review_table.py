"""Design review table tests"""

import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tests"))
from review_table import FINDINGS, TableError, check, main

TABLE = os.path.join(ROOT, "doc", "design_review.rst")
CASES = os.path.join(ROOT, "tests", "cases", "review_table")


def table_text():
    with open(TABLE) as stream:
        return stream.read()


def rows_of(text):
    """Split the list-table body into its rows, each a list of lines."""
    lines = text.splitlines(True)
    starts = [index for index, line in enumerate(lines) if line.startswith("   * - ")]
    head = lines[:starts[0]]
    rows = [lines[start:end] for start, end in zip(starts, starts[1:] + [len(lines)])]
    return head, rows


class ProjectTableTests(unittest.TestCase):
    def test_project_table_is_complete(self):
        print("review table: parsing doc/design_review.rst", flush=True)
        self.assertEqual(sorted(check(table_text(), TABLE)), sorted(FINDINGS))
        self.assertEqual(main([TABLE]), 0)


class FaultyTableTests(unittest.TestCase):
    def test_garbled_table_fails(self):
        print("review table: a garbled list-table must fail", flush=True)
        with self.assertRaises(TableError):
            with open(os.path.join(CASES, "garbled.rst")) as stream:
                check(stream.read(), "garbled.rst")
        self.assertEqual(main([os.path.join(CASES, "garbled.rst")]), 1)

    def test_missing_file_fails(self):
        self.assertEqual(main([os.path.join(CASES, "absent.rst")]), 1)

    def test_missing_row_fails(self):
        print("review table: a table without its DR-18 row must fail", flush=True)
        head, rows = rows_of(table_text())
        kept = [row for row in rows if not row[0].startswith("   * - DR-18")]
        self.assertEqual(len(kept), len(rows) - 1)
        with self.assertRaisesRegex(TableError, "no row for DR-18"):
            check("".join(head + sum(kept, [])))

    def test_row_given_twice_fails(self):
        head, rows = rows_of(table_text())
        with self.assertRaisesRegex(TableError, "two rows"):
            check("".join(head + sum(rows + [rows[1]], [])))

    def test_empty_cell_fails(self):
        print("review table: a row with an empty state cell must fail", flush=True)
        head, rows = rows_of(table_text())
        last = rows[-1][:-1] + ["     -\n"]
        with self.assertRaisesRegex(TableError, "has no State"):
            check("".join(head + sum(rows[:-1] + [last], [])))


if __name__ == "__main__":
    unittest.main()
