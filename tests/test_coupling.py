"""Ring coupling bound tests"""

import os
import re
import subprocess
import sys
import unittest
from decimal import Decimal

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "coupling.py")
CASES = os.path.join(ROOT, "tests", "cases", "coupling")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tests"))

from coupling import RING_A, RING_B, CouplingError, base_name, group_of, largest, parse_value, read_netlist
from progress import ProgressCase

FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
LARGEST = re.compile(r"^largest \d: (\S+) between", re.M)


def case(name):
    return os.path.join(CASES, name)


def run(*arguments):
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True)


class CouplingCase(ProgressCase):
    def check_sum(self, name, status, total_af, count, *options):
        """Run the script on one case and compare its exit status and figures."""
        self.report(f"{name}: expecting status {status}, {total_af} aF in {count} capacitors")
        result = run(case(name), *options)
        self.assertEqual(result.returncode, status, result.stdout + result.stderr)
        figures = dict(FIGURE.findall(result.stdout))
        self.assertEqual(Decimal(figures["coupling_af"]), Decimal(total_af))
        self.assertEqual(int(figures["coupling_capacitors"]), count)
        return result

    def check_error(self, arguments, *phrases):
        """Run the script, expect an input error, and look for each phrase on stderr."""
        self.report(f"{' '.join(os.path.basename(argument) for argument in arguments)}: expecting status 2")
        result = run(*arguments)
        self.assertEqual(result.returncode, 2, result.stdout + result.stderr)
        self.assertNotIn("coupling_af", result.stdout)
        for phrase in phrases:
            self.assertIn(phrase, result.stderr)
        return result


class BoundTests(CouplingCase):
    def test_just_past_the_bound_fails(self):
        result = self.check_sum("past.spice", 1, "2.51", 2)
        self.assertIn("coupling check failed", result.stdout)

    def test_just_under_the_bound_passes(self):
        result = self.check_sum("under.spice", 0, "2.49", 2)
        self.assertIn("coupling check passed", result.stdout)

    def test_exactly_at_the_bound_passes(self):
        self.check_sum("at.spice", 0, "2.5", 2)

    def test_bound_option_moves_the_limit(self):
        self.check_sum("past.spice", 0, "2.51", 2, "--max-af", "2.51")
        self.check_sum("past.spice", 1, "2.51", 2, "--max-af", "2.509")
        self.check_sum("under.spice", 1, "2.49", 2, "--max-af", "0")

    def test_garbled_bound_fails(self):
        for bound in ("abc", "-1", "nan", "inf", "2.5a", ""):
            self.check_error([case("under.spice"), "--max-af", bound], "--max-af")


class OrderTests(CouplingCase):
    def test_either_terminal_order_gives_the_same_sum(self):
        self.check_sum("a_then_b.spice", 0, "1.7", 1)
        self.check_sum("b_then_a.spice", 0, "1.7", 1)

    def test_largest_three_in_either_order(self):
        for name in ("ascending.spice", "descending.spice"):
            result = self.check_sum(name, 0, "1.0", 4)
            self.assertEqual(LARGEST.findall(result.stdout), ["Cw4", "Cw3", "Cw1"])
            self.report(f"{name}: ranking the imported capacitors")
            capacitors = [capacitor for capacitor in read_netlist(case(name)).capacitors
                          if capacitor.farads < Decimal("1e-18")]
            self.assertEqual([capacitor.name for capacitor in largest(capacitors)], ["Cw4", "Cw3", "Cw1"])

    def test_equal_values_keep_netlist_order(self):
        self.report("ranking three equal capacitors")
        netlist = read_netlist(case("not_counted.spice"))
        self.assertEqual([capacitor.name for capacitor in largest(netlist.capacitors)], ["Cw0", "Cw1", "Cw2"])


class AttributionTests(CouplingCase):
    def test_supply_and_same_ring_capacitors_are_not_counted(self):
        result = self.check_sum("not_counted.spice", 0, "1", 1)
        self.assertEqual(LARGEST.findall(result.stdout), ["Cw8"])

    def test_pieces_inner_nets_and_case_are_attributed(self):
        result = self.check_sum("attributed.spice", 0, "1.05", 5)
        self.assertEqual(LARGEST.findall(result.stdout), ["Cw0", "Cw1", "Cw2"])

    def test_group_of_single_names(self):
        self.report("attributing single names to the default groups")
        expected = {"RA_S1P__label3xn2": "A", "ra_s3n": "A", "OUTA_N": "A", "xringa_x1_cs": "A",
                    "VBIAS_A__label1xn3": "A", "tg_a": "A", "RB_S1P": "B", "outb_p__label10xt5": "B",
                    "XRINGB_T4": "B", "vbias_b": "B", "TG_B": "B", "VSS": None, "VDD__label13xn1212": None,
                    "RA__S1P": None, "tg_a2": None, "xringab_t1": None, "vbias": None}
        for net, group in expected.items():
            self.assertEqual(group_of(net, RING_A, RING_B), group, net)
        self.assertEqual(base_name("X1_CS__a_1890_1834t1__x"), "x1_cs")

    def test_device_lines_show_a_group(self):
        self.check_sum("device_only.spice", 0, "0", 0)

    def test_own_groups_replace_the_defaults(self):
        self.check_sum("a_then_b.spice", 0, "1.7", 1, "--a", "ra_s2n", "--b", "rb_s3p")
        self.check_sum("a_then_b.spice", 0, "1.7", 1, "--a", "RA_", "--b", "x", "--b", "RB_")
        self.check_error([case("a_then_b.spice"), "--a", "ra_s2", "--b", "rb_"], "no net of group A")

    def test_bad_group_entries_fail(self):
        self.check_error([case("under.spice"), "--a", "ra__s1p"], "__")
        self.check_error([case("under.spice"), "--b", ""], "not a net name")


class ValueTests(CouplingCase):
    def test_suffixes_parse_to_the_right_value(self):
        values = {"1.5f": "1.5e-15", "0.2fF": "0.2e-15", "3e-18": "3e-18", "2a": "2e-18", "2A": "2e-18",
                  "4p": "4e-12", "4PF": "4e-12", "1n": "1e-9", "1u": "1e-6", "1m": "1e-3", "1k": "1e3",
                  "1meg": "1e6", "1MEG": "1e6", "1F": "1e-15", "1.5E-18": "1.5e-18", ".5f": "0.5e-15",
                  "1e3a": "1e-15", "7": "7", "+2.5e-1f": "0.25e-15", "0": "0"}
        for text, farads in values.items():
            self.report(f"parsing {text}")
            self.assertEqual(parse_value(text), Decimal(farads), text)

    def test_values_that_are_not_numbers_fail(self):
        for text in ("abc", "", "1x", "1e", "f", "1.5fx", "nan", "inf", "-1a", "1..5", "e-18", "1,5f"):
            self.report(f"refusing {text!r}")
            with self.assertRaises(CouplingError):
                parse_value(text)

    def test_notations_in_a_netlist_add_up(self):
        self.check_sum("notations.spice", 0, "4", 8, "--max-af", "4")
        self.check_sum("notations.spice", 1, "4", 8)

    def test_continuation_lines_are_joined(self):
        self.check_sum("continued.spice", 0, "1.2", 1)
        self.report("reading the joined capacitor lines")
        capacitors = read_netlist(case("continued.spice")).capacitors
        self.assertEqual([(capacitor.name, capacitor.line) for capacitor in capacitors], [("Cw0", 4), ("Cw1", 8)])


class InputErrorTests(CouplingCase):
    def test_capacitor_without_value_fails(self):
        self.check_error([case("missing_value.spice")], "line 4", "Cw1")

    def test_value_that_is_not_a_number_fails(self):
        self.check_error([case("not_a_number.spice")], "line 4", "'abc'")

    def test_missing_file_fails(self):
        self.check_error([case("absent.spice")], "cannot read")

    def test_folder_in_place_of_a_file_fails(self):
        self.check_error([CASES], "cannot read")

    def test_netlist_without_subckt_fails(self):
        self.check_error([case("no_subckt.spice")], "no .subckt")

    def test_netlist_without_ring_b_fails(self):
        self.check_error([case("no_ring_b.spice")], "no net of group B")

    def test_netlist_without_ring_a_fails(self):
        self.check_error([case("no_ring_a.spice")], "no net of group A")

    def test_netlist_without_capacitor_fails(self):
        self.check_error([case("no_capacitor.spice")], "no capacitor")

    def test_net_in_both_groups_fails(self):
        self.check_error([case("under.spice"), "--a", "ra_", "outa_", "--b", "ra_s1p", "rb_", "outb_"],
                         "line 3", "RA_S1P matches both")

    def test_continuation_without_a_line_fails(self):
        self.check_error([case("stray_continuation.spice")], "line 1")

    def test_netlist_that_is_not_flat_fails(self):
        self.check_error([case("two_subckts.spice")], "line 5", "flat")

    def test_included_file_fails(self):
        self.check_error([case("included.spice")], "line 3", ".include")

    def test_element_outside_the_subckt_fails(self):
        self.check_error([case("outside.spice")], "line 5", "outside")

    def test_unknown_capacitor_parameter_fails(self):
        self.check_error([case("unknown_parameter.spice")], "line 3", "area")


if __name__ == "__main__":
    unittest.main()
