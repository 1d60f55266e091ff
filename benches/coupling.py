#!/usr/bin/env python3
"""Ring-to-ring coupling bound"""

import argparse
import re
import sys
from collections import namedtuple
from decimal import Decimal, InvalidOperation

RING_A = ["ra_", "outa_", "xringa_", "vbias_a", "tg_a"]
RING_B = ["rb_", "outb_", "xringb_", "vbias_b", "tg_b"]
BOUND_AF = "2.5"
SHOWN = 3

ATTO = Decimal("1e18")
SCALES = {"": Decimal(1), "meg": Decimal("1e6"), "k": Decimal("1e3"), "m": Decimal("1e-3"),
          "u": Decimal("1e-6"), "n": Decimal("1e-9"), "p": Decimal("1e-12"), "f": Decimal("1e-15"),
          "a": Decimal("1e-18")}
VALUE = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[afpnumk])?(f)?$", re.I)
MULTIPLIERS = ("m", "scale")
IGNORED = ("temp", "dtemp", "tc1", "tc2", "ic")
NODE_COUNTS = {"c": 2, "d": 2, "f": 2, "h": 2, "i": 2, "l": 2, "r": 2, "v": 2, "e": 4, "g": 4, "m": 4}

Capacitor = namedtuple("Capacitor", "name first second farads line")
Netlist = namedtuple("Netlist", "capacitors nets")


class CouplingError(ValueError):
    pass


# Values and names

def parse_value(text):
    """Return a capacitance in farads as a Decimal, from plain, exponent or suffixed notation."""
    match = VALUE.match(text)
    if not match:
        raise CouplingError(f"{text!r} is not a number")
    try:
        number = Decimal(match.group(1))
    except InvalidOperation:
        raise CouplingError(f"{text!r} is not a number") from None
    if number < 0:
        raise CouplingError(f"{text!r} is negative")
    return number * SCALES[(match.group(2) or "").lower()]


def parse_bound(text):
    """Return the bound in aF, a plain number that is not negative."""
    try:
        bound = Decimal(text)
    except InvalidOperation:
        raise CouplingError(f"--max-af {text!r} is not a number") from None
    if not bound.is_finite() or bound < 0:
        raise CouplingError(f"--max-af {text!r} is not a bound in aF")
    return bound


def base_name(net):
    """Return a net's name up to its first '__', case folded."""
    return net.split("__", 1)[0].casefold()


def check_entries(entries, label):
    """Return group entries case folded; an entry ending in '_' is a prefix, others exact names."""
    folded = []
    for entry in entries:
        if not entry or any(character.isspace() for character in entry):
            raise CouplingError(f"group {label} entry {entry!r} is not a net name")
        if "__" in entry:
            raise CouplingError(f"group {label} entry {entry!r} holds '__', which no base name does")
        folded.append(entry.casefold())
    if not folded:
        raise CouplingError(f"group {label} has no entry")
    return folded


def matches(base, entries):
    return any(base.startswith(entry) if entry.endswith("_") else base == entry for entry in entries)


def group_of(net, group_a, group_b):
    """Return 'A', 'B' or None for a net; a net in both groups is an error."""
    base = base_name(net)
    in_a = matches(base, group_a)
    in_b = matches(base, group_b)
    if in_a and in_b:
        raise CouplingError(f"net {net} matches both group A and group B")
    if in_a:
        return "A"
    if in_b:
        return "B"
    return None


# Netlist reading

def logical_lines(lines):
    """Yield (line number, text) with continuation lines joined and comments dropped."""
    pending = None
    for number, line in enumerate(lines, 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if pending is None:
                raise CouplingError(f"line {number}: continuation with no line before it")
            pending = (pending[0], pending[1] + " " + stripped[1:])
            continue
        if pending is not None:
            yield pending
        pending = (number, stripped)
    if pending is not None:
        yield pending


def strip_comment(text):
    """Drop an inline comment started by ';' or by a '$' after a blank."""
    text = text.split(";", 1)[0]
    return re.split(r"\s\$", text, maxsplit=1)[0].strip()


def parse_capacitor(tokens, number):
    """Return a Capacitor from 'Cname n1 n2 value [key=value ...]'."""
    if len(tokens) < 4:
        raise CouplingError(f"line {number}: capacitor {tokens[0]} needs two nodes and a value")
    name, first, second, value = tokens[:4]
    for node in (first, second):
        if "=" in node:
            raise CouplingError(f"line {number}: capacitor {name} has {node!r} in place of a node")
    try:
        farads = parse_value(value)
    except CouplingError as error:
        raise CouplingError(f"line {number}: capacitor {name} value {error}") from None
    for parameter in tokens[4:]:
        key, equals, setting = parameter.partition("=")
        key = key.lower()
        if not equals or not setting:
            raise CouplingError(f"line {number}: capacitor {name} has {parameter!r} after its value")
        if key in MULTIPLIERS:
            try:
                factor = parse_value(setting)
            except CouplingError as error:
                raise CouplingError(f"line {number}: capacitor {name} {key} {error}") from None
            farads *= factor
        elif key not in IGNORED:
            raise CouplingError(f"line {number}: capacitor {name} has unknown parameter {key}")
    return Capacitor(name, first, second, farads, number)


def element_nodes(tokens):
    """Return the node names of a device line, without its model and parameters."""
    positional = [token for token in tokens if "=" not in token]
    count = NODE_COUNTS.get(tokens[0][0].lower())
    if count is None:
        return positional[1:-1]
    return positional[1:1 + count]


def read_netlist(path):
    """Return the capacitors and the nets with the line where each is first seen."""
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CouplingError(f"cannot read the netlist: {error}") from None

    capacitors = []
    nets = {}
    subcircuits = 0
    inside = False
    outside = None
    for number, text in logical_lines(lines):
        text = re.sub(r"\s*=\s*", "=", strip_comment(text))
        if not text:
            continue
        tokens = text.split()
        keyword = tokens[0].lower()

        # Control lines
        if keyword.startswith("."):
            if keyword == ".subckt":
                subcircuits += 1
                if subcircuits > 1:
                    raise CouplingError(f"line {number}: a second .subckt, the netlist must be flat")
                inside = True
            elif keyword == ".ends":
                inside = False
            elif keyword in (".include", ".inc", ".lib"):
                raise CouplingError(f"line {number}: {tokens[0]} pulls in a file that is not read here")
            continue

        # Element lines
        if not keyword[0].isalpha():
            raise CouplingError(f"line {number}: cannot read {text!r}")
        if not inside and outside is None:
            outside = f"line {number}: element {tokens[0]} lies outside the subcircuit"
        if keyword[0] == "c":
            capacitor = parse_capacitor(tokens, number)
            capacitors.append(capacitor)
            found = [capacitor.first, capacitor.second]
        else:
            found = element_nodes(tokens)
        for net in found:
            nets.setdefault(net, number)

    if subcircuits == 0:
        raise CouplingError("no .subckt line")
    if outside:
        raise CouplingError(outside)
    if not capacitors:
        raise CouplingError("no capacitor in the netlist")
    return Netlist(capacitors, nets)


# Coupling sum

def couple(netlist, group_a, group_b):
    """Return the sum in farads and the capacitors between group A and group B nets."""
    members = {"A": set(), "B": set()}
    for net, number in netlist.nets.items():
        try:
            group = group_of(net, group_a, group_b)
        except CouplingError as error:
            raise CouplingError(f"line {number}: {error}") from None
        if group:
            members[group].add(base_name(net))
    for label in ("A", "B"):
        if not members[label]:
            raise CouplingError(f"no net of group {label} in the netlist")

    coupling = []
    for capacitor in netlist.capacitors:
        groups = {group_of(capacitor.first, group_a, group_b), group_of(capacitor.second, group_a, group_b)}
        if groups == {"A", "B"}:
            coupling.append(capacitor)
    total = sum((capacitor.farads for capacitor in coupling), Decimal(0))
    return total, coupling, {label: len(bases) for label, bases in members.items()}


def largest(capacitors, count=SHOWN):
    """Return the largest capacitors, ties kept in netlist order."""
    ranked = sorted(enumerate(capacitors), key=lambda item: (-item[1].farads, item[0]))
    return [capacitor for _, capacitor in ranked[:count]]


def atto(farads):
    return f"{float(farads * ATTO):.9g}"


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Sum the extracted capacitance between ring A and ring B nets and hold it to a bound.",
        epilog="An entry that ends in '_' is a prefix of a net's base name, any other entry is a whole base name. "
               "A base name is the net's name up to its first '__', compared without case.")
    parser.add_argument("netlist", help="flat extracted netlist of the channel")
    parser.add_argument("--max-af", default=BOUND_AF, help=f"largest allowed sum in aF (default {BOUND_AF})")
    parser.add_argument("--a", nargs="+", action="extend", metavar="ENTRY",
                        help="ring A nets, replacing " + " ".join(RING_A))
    parser.add_argument("--b", nargs="+", action="extend", metavar="ENTRY",
                        help="ring B nets, replacing " + " ".join(RING_B))
    arguments = parser.parse_args(argv)

    # Bound and groups
    try:
        bound = parse_bound(arguments.max_af)
        group_a = check_entries(arguments.a or RING_A, "A")
        group_b = check_entries(arguments.b or RING_B, "B")
    except CouplingError as error:
        print(f"coupling.py: error: {error}", file=sys.stderr)
        return 2

    # Netlist and sum
    print(f"coupling: reading {arguments.netlist}", flush=True)
    try:
        netlist = read_netlist(arguments.netlist)
        print(f"coupling: {len(netlist.capacitors)} capacitors, {len(netlist.nets)} nets", flush=True)
        total, coupling, members = couple(netlist, group_a, group_b)
    except CouplingError as error:
        print(f"coupling.py: error: {arguments.netlist}: {error}", file=sys.stderr)
        return 2
    print(f"coupling: {members['A']} ring A nets ({' '.join(group_a)}), "
          f"{members['B']} ring B nets ({' '.join(group_b)})", flush=True)

    # Figures
    print(f"coupling_af = {atto(total)}")
    print(f"coupling_capacitors = {len(coupling)}")
    for rank, capacitor in enumerate(largest(coupling), 1):
        print(f"largest {rank}: {capacitor.name} between {capacitor.first} and {capacitor.second}, "
              f"{atto(capacitor.farads)} aF (line {capacitor.line})")

    if total * ATTO > bound:
        print(f"coupling check failed: {atto(total)} aF between the rings, more than {arguments.max_af} aF")
        return 1
    print(f"coupling check passed: {atto(total)} aF between the rings, within {arguments.max_af} aF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
