"""Tests of the command testbenches' deck preparation."""

import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import command_bench  # noqa: E402

DECK = """vhold_n xloop.xcomparator.latn 0 {vdd}
save xloop.xcomparator.latp xloop.xcomparatorx.latp
"""
EXTRACTED = """.subckt shaping_loop top_p top_n
X25 vdd xcomparator_latp xcomparator_latn vdd sg13_lv_pmos w=0.3u l=0.13u
.ends
"""
SCHEMATIC = """.subckt comparator inp inn
xlnn latn latp xn vss sg13_lv_nmos w=2u l=0.4u
.ends
"""


class Flattened(unittest.TestCase):
    def test_extracted_names(self):
        print("command_bench: inner nets take the extracted cell's flat names")
        body = command_bench.flattened(DECK, EXTRACTED)
        self.assertIn("vhold_n xloop.xcomparator_latn 0", body)
        self.assertIn("save xloop.xcomparator_latp", body)

    def test_schematic_names_stay(self):
        print("command_bench: a schematic netlist keeps the hierarchical names")
        self.assertEqual(command_bench.flattened(DECK, SCHEMATIC), DECK)

    def test_only_whole_names_match(self):
        print("command_bench: a net whose flat name is only part of another stays as written")
        body = command_bench.flattened("save xloop.xcomparator.lat\n", EXTRACTED)
        self.assertEqual(body, "save xloop.xcomparator.lat\n")
        body = command_bench.flattened("save xloop.xcomparatorx.latp\n", EXTRACTED)
        self.assertEqual(body, "save xloop.xcomparatorx.latp\n")

    def test_prepare_reads_the_netlist(self):
        print("command_bench: prepare renames inner nets from the netlist file and fails without it")
        with tempfile.TemporaryDirectory() as folder:
            netlist = os.path.join(folder, "cells.spice")
            with open(netlist, "w", encoding="ascii") as handle:
                handle.write(EXTRACTED)
            text = command_bench.prepare("title\n" + DECK, folder, "header.spice", netlist, {})
            self.assertIn("xloop.xcomparator_latn", text)
            self.assertTrue(text.startswith("title\n.include header.spice\n"))
            with self.assertRaises(OSError):
                command_bench.prepare("title\n" + DECK, folder, "header.spice", netlist + ".missing", {})


if __name__ == "__main__":
    unittest.main()
