# Stage schematic netlist

import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "netlist" / "stage.spice"

PORTS = ["inp", "inn", "outp", "outn", "vbias", "tail_gate", "tail_source", "load_source", "vdd", "vss"]
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"

# Devices as name: (model, d, g, s, b, W, L, nf, m)
DEVICES = {
    "xm1": (NFET, "outn", "inp", "cs", "vss", 4.0, 4.0, 1, 2),
    "xm2": (NFET, "outp", "inn", "cs", "vss", 4.0, 4.0, 1, 2),
    "xm3": (PFET, "outn", "vbias", "load_source", "vdd", 1.0, 8.0, 1, 1),
    "xm4": (PFET, "outp", "vbias", "vdd", "vdd", 1.0, 8.0, 1, 1),
    "xm5": (NFET, "cs", "tail_gate", "tail_source", "vss", 2.0, 8.0, 1, 2),
}


def report(message):
    print(f"stage netlist: {message}", file=sys.stderr, flush=True)


def cards(text):
    """Return the netlist's cards, continuations joined, comments dropped."""
    joined = []
    for raw in text.splitlines():
        line = raw.strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise ValueError("continuation before the first card")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def parse_device(card):
    tokens = card.split()
    nets = [token for token in tokens[1:] if "=" not in token]
    values = dict(token.split("=", 1) for token in tokens[1:] if "=" in token)
    if len(nets) != 5:
        raise ValueError(f"{tokens[0]} has {len(nets) - 1} terminals, expected 4")
    return tokens[0], nets[-1], nets[:4], values


def number(values, key, default=None):
    if key not in values:
        if default is None:
            raise ValueError(f"no {key}")
        return default
    return float(values[key].strip("'{}"))


def netlist_problems(text):
    """List every way the text differs from the stage netlist."""
    problems = []
    try:
        lines = cards(text)
    except ValueError as error:
        return [str(error)]

    # Subcircuit and ports
    headers = [line for line in lines if line.startswith(".subckt")]
    if len(headers) != 1:
        return [f"{len(headers)} .subckt cards, expected 1"]
    header = headers[0].split()
    if header[1:2] != ["stage"]:
        problems.append(f"subcircuit named {header[1:2]}, expected stage")
    if header[2:] != PORTS:
        problems.append(f"ports {header[2:]}, expected {PORTS}")
    start = lines.index(headers[0])
    if ".ends" not in lines[start:]:
        return problems + ["no .ends after .subckt"]
    end = lines.index(".ends", start)

    # Cards outside the subcircuit
    for line in lines[:start] + lines[end + 1:]:
        problems.append(f"card outside the subcircuit: {line}")

    # Devices
    found = {}
    for line in lines[start + 1:end]:
        if line.startswith("."):
            problems.append(f"control card inside the subcircuit: {line}")
            continue
        try:
            name, model, terminals, values = parse_device(line)
            found[name] = (model, *terminals,
                           number(values, "w"), number(values, "l"),
                           int(number(values, "nf", 1)), int(number(values, "m", 1)))
        except ValueError as error:
            problems.append(f"unreadable device card ({error}): {line}")
    if sorted(found) != sorted(DEVICES):
        problems.append(f"devices {sorted(found)}, expected {sorted(DEVICES)}")
    for name, expected in DEVICES.items():
        if name in found and found[name] != expected:
            problems.append(f"{name} is {found[name]}, expected {expected}")
    return problems


def expected_text():
    """Write the stage netlist from the table above."""
    lines = [".subckt stage " + " ".join(port.upper() for port in PORTS)]
    for name, (model, d, g, s, b, width, length, fingers, multiplier) in DEVICES.items():
        lines.append(f"{name.upper()} {d.upper()} {g.upper()} {s.upper()} {b.upper()} {model}"
                     f" L={length:g} W={width:g} nf={fingers} m={multiplier}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


class StageNetlistTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        # Remove the old netlist so make writes a fresh one
        report("building with make")
        NETLIST.unlink(missing_ok=True)
        cls.build = subprocess.run(["make", "build/netlist/stage.spice"], cwd=ROOT,
                                   capture_output=True, text=True)
        cls.text = NETLIST.read_text() if NETLIST.is_file() else ""

    def test_make_writes_netlist(self):
        report("checking the make run")
        self.assertEqual(self.build.returncode, 0, self.build.stdout + self.build.stderr)
        self.assertTrue(self.text.strip(), f"{NETLIST} missing or empty")

    def test_netlist_matches_stage(self):
        report("checking ports and devices")
        self.assertEqual(netlist_problems(self.text), [])


class CheckerTest(unittest.TestCase):

    def setUp(self):
        self.good = expected_text()

    def assertRejected(self, text):
        self.assertNotEqual(netlist_problems(text), [])

    def test_accepts_expected(self):
        report("checker accepts the stage")
        self.assertEqual(netlist_problems(self.good), [])

    def test_accepts_continuation(self):
        report("checker joins continuation lines")
        text = self.good.replace(" L=4 W=4", "\n+ L=4 W=4", 1)
        self.assertEqual(netlist_problems(text), [])

    def test_rejects_missing(self):
        report("checker rejects an empty netlist")
        self.assertRejected("")

    def test_rejects_truncated(self):
        report("checker rejects a truncated netlist")
        self.assertRejected(self.good[: len(self.good) // 2])

    def test_rejects_commented_subckt(self):
        report("checker rejects a top-level netlist")
        self.assertRejected(self.good.replace(".subckt", "**.subckt").replace(".ends", "**.ends"))

    def test_rejects_port_order(self):
        report("checker rejects swapped ports")
        self.assertRejected(self.good.replace("OUTP OUTN VBIAS", "OUTN OUTP VBIAS", 1))

    def test_rejects_renamed(self):
        report("checker rejects a renamed subcircuit")
        self.assertRejected(self.good.replace(".subckt stage", ".subckt stage1"))

    def test_rejects_terminal(self):
        report("checker rejects a moved terminal")
        self.assertRejected(self.good.replace("XM2 OUTP INN CS VSS", "XM2 OUTP INN CS VDD"))

    def test_rejects_sizes(self):
        report("checker rejects wrong W, L and m")
        tail = "XM5 CS TAIL_GATE TAIL_SOURCE VSS " + NFET
        self.assertRejected(self.good.replace(tail + " L=8 W=2", tail + " L=8 W=4"))
        self.assertRejected(self.good.replace(tail + " L=8 W=2", tail + " L=4 W=2"))
        self.assertRejected(self.good.replace("W=2 nf=1 m=2", "W=2 nf=1 m=4"))

    def test_rejects_device_count(self):
        report("checker rejects a missing or extra device")
        lines = self.good.splitlines()
        self.assertRejected("\n".join(line for line in lines if not line.startswith("XM4")))
        extra = lines[:-1] + ["XM6 CS TAIL_GATE TAIL_SOURCE VSS " + NFET + " L=8 W=2 nf=1 m=2", ".ends"]
        self.assertRejected("\n".join(extra))

    def test_rejects_model_lines(self):
        report("checker rejects model and end cards")
        self.assertRejected(".lib /models/sky130.lib.spice tt\n" + self.good)
        self.assertRejected(self.good.replace(".ends", ".include models.spice\n.ends"))
        self.assertRejected(self.good + ".end\n")

    def test_rejects_garbled_value(self):
        report("checker rejects a garbled value")
        self.assertRejected(self.good.replace("W=1", "W=one", 1))


if __name__ == "__main__":
    unittest.main(verbosity=2)
