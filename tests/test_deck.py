import os
import unittest

from model.deck import DeckError, compose

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

CASES = os.path.join(ROOT, "tests", "cases", "deck")
HEADER = os.path.join(CASES, "header.spice")
NETLIST = os.path.join(CASES, "cells", "cells.spice")


def case(name):
    return os.path.join(CASES, name)


def subckts(text):
    return [line.split()[1] for line in text.splitlines() if line.lower().startswith(".subckt")]


class Compose(unittest.TestCase):
    def test_leaves_dropped_and_level_kept(self):
        text = compose(case("top.sp"), HEADER, NETLIST)
        self.assertEqual(subckts(text), ["level"])
        self.assertNotIn("core_half", text)
        self.assertIn("x2 m b core", text)

    def test_header_and_netlist_follow_the_title(self):
        lines = compose(case("top.sp"), HEADER, NETLIST, params={"rin_l": 400.43}).splitlines()
        self.assertEqual(lines[0], "Level above two leaves")
        self.assertEqual(lines[1], f".include {HEADER}")
        self.assertEqual(lines[2], f".include {NETLIST}")
        self.assertEqual(lines[3], ".param rin_l=400.43")

    def test_root_replaced(self):
        text = compose(case("top.sp"), HEADER, NETLIST, root=os.path.abspath(ROOT))
        self.assertNotIn("$ROOT", text)

    def test_level_kept_when_its_leaf_is_not_supplied(self):
        netlist = case("cells/leaf.spice")
        text = compose(case("top.sp"), HEADER, netlist)
        self.assertEqual(subckts(text), ["core_half", "core", "level"])

    def test_missing_include_fails(self):
        with self.assertRaisesRegex(DeckError, "absent.spice"):
            compose(case("missing.sp"), HEADER, NETLIST)

    def test_subckt_defined_twice_fails(self):
        with self.assertRaisesRegex(DeckError, "defined twice: leaf"):
            compose(case("twice.sp"), HEADER, NETLIST)

    def test_file_with_a_cell_of_its_own_is_kept_and_fails(self):
        with self.assertRaisesRegex(DeckError, "defined twice: leaf"):
            compose(case("partial.sp"), HEADER, NETLIST)

    def test_whole_circuit_bench(self):
        text = compose(os.path.join(ROOT, "bench", "sdm_dc.sp"), HEADER, case("leaf_cells.spice"))
        self.assertEqual(subckts(text), ["ota1", "integrator1", "ota2", "integrator2", "sdm"])
        self.assertTrue(text.startswith("Whole modulator at +0.25 FS from a supply ramp\n"))

    def test_missing_netlist_fails(self):
        with self.assertRaises(DeckError):
            compose(case("top.sp"), HEADER, case("cells/absent.spice"))


if __name__ == "__main__":
    unittest.main()
