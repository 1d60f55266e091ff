"""Made-up ngspice wrdata files for tests"""


def wrdata_lines(times, columns, names):
    """Lines of an ngspice wrdata file with wr_singlescale and wr_vecnames."""
    lines = [" ".join(f"{name:<17}" for name in names) + " "]
    for row in zip(times, *columns):
        lines.append(" ".join(f"{value: .10e}" for value in row) + " ")
    return lines
