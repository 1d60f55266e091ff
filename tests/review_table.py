"""Design review table check"""

import sys

import docutils.core
import docutils.nodes
import docutils.utils

COLUMNS = ["Finding", "Failing case", "Severity", "Fix", "Test or run", "State"]
FINDINGS = ([f"DR-{number}" for number in range(1, 28)] + [f"Second review, case {number}" for number in range(1, 6)]
            + ["Tuning window"])


class TableError(ValueError):
    pass


def parse(text, name):
    """Parse reStructuredText, failing on any warning or error."""
    try:
        return docutils.core.publish_doctree(
            text, source_path=name,
            settings_overrides={"report_level": 2, "halt_level": 2, "warning_stream": False})
    except docutils.utils.SystemMessage as message:
        raise TableError(f"{name}: {message}") from None


def rows(tree, name):
    """Return the header and body rows of the one table, as lists of cell texts."""
    tables = list(tree.findall(docutils.nodes.table))
    if len(tables) != 1:
        raise TableError(f"{name}: {len(tables)} tables, exactly 1 is needed")
    result = []
    for row in tables[0].findall(docutils.nodes.row):
        result.append([entry.astext().strip() for entry in row.findall(docutils.nodes.entry)])
    return result


def check(text, name="table"):
    """Return the findings of a review table, failing on any fault in it."""
    table = rows(parse(text, name), name)
    if not table or table[0] != COLUMNS:
        raise TableError(f"{name}: header {table[0] if table else None}, expected {COLUMNS}")
    seen = []
    for number, row in enumerate(table[1:], 1):
        if len(row) != len(COLUMNS):
            raise TableError(f"{name}: row {number} has {len(row)} cells, expected {len(COLUMNS)}")
        empty = [column for column, cell in zip(COLUMNS, row) if not cell]
        if empty:
            raise TableError(f"{name}: row {number} has no {', '.join(empty)}")
        finding = next((key for key in FINDINGS if row[0] == key or row[0].startswith(key + ",")
                        or row[0].startswith(key + ":")), None)
        if finding is None:
            raise TableError(f"{name}: row {number} names no known finding: {row[0]!r}")
        if finding in seen:
            raise TableError(f"{name}: {finding} has two rows")
        seen.append(finding)
    missing = [key for key in FINDINGS if key not in seen]
    if missing:
        raise TableError(f"{name}: no row for {', '.join(missing)}")
    return seen


def main(argv=None):
    paths = sys.argv[1:] if argv is None else argv
    if len(paths) != 1:
        print("usage: review_table.py FILE", file=sys.stderr)
        return 2
    try:
        with open(paths[0]) as stream:
            text = stream.read()
        findings = check(text, paths[0])
    except (OSError, TableError) as problem:
        print(f"review_table.py: error: {problem}", file=sys.stderr)
        return 1
    print(f"{paths[0]}: {len(findings)} findings, each with one complete row")
    return 0


if __name__ == "__main__":
    sys.exit(main())
