#!/usr/bin/env python3
"""Poly fringe of the divider's extraction"""

import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "cells"))
import poly_fringe  # noqa: E402
from gen_divider import poly_fringe_ff  # noqa: E402

EXTRACTION = """* divider, extracted by Magic
.subckt divider VOUT TAP CODE0 CODE1 CODE2 CODE3 CODE4 VDD VSS
X0 u1 VOUT VSS sky130_fd_pr__res_xhigh_po_0p35 l=280.68
X1 t0 t1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.57
X2 t1 t2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=2.57
X3 VSS t2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=289.945
X4 s1_0 sel0_n t0 VSS sky130_fd_pr__nfet_01v8 ad=0.0735 pd=0.77 as=0.1344 ps=1.48 w=0.42 l=0.15
C0 t1 VSS 0.55f
.ends divider
"""


class PolyFringe(unittest.TestCase):
    def test_half_a_body_at_each_end(self):
        print("each body's fringe at cap_high split between its two ends", flush=True)
        shares = poly_fringe.fringe(EXTRACTION)
        self.assertEqual(poly_fringe.CORNER_SCALE, 1.19)
        self.assertAlmostEqual(shares["u1"], 1.19 * poly_fringe_ff(280.68) / 2)
        self.assertAlmostEqual(shares["VOUT"], 1.19 * poly_fringe_ff(280.68) / 2)
        self.assertAlmostEqual(shares["t1"], 1.19 * poly_fringe_ff(2.57))
        self.assertAlmostEqual(shares["t2"], 1.19 * (poly_fringe_ff(2.57) + poly_fringe_ff(289.945)) / 2)
        self.assertNotIn("s1_0", shares)

    def test_capacitors_inside_the_subcircuit(self):
        print("added capacitors sit before .ends, none on VSS, the rest unchanged", flush=True)
        text, _ = poly_fringe.with_fringe(EXTRACTION)
        body = text.split(".ends")[0]
        added = [line for line in body.splitlines() if line.startswith("Cfringe")]
        self.assertEqual(len(added), 5)
        self.assertFalse(any(line.split()[1] == "VSS" for line in added))
        self.assertTrue(all(line.split()[2] == "VSS" for line in added))
        self.assertEqual([line for line in text.splitlines() if not line.startswith(("Cfringe", "* poly"))],
                         EXTRACTION.splitlines())

    def test_lengths_in_metres(self):
        print("an l given in metres counts as um", flush=True)
        shares = poly_fringe.fringe(EXTRACTION.replace("l=2.57", "l=2.57e-06"))
        self.assertAlmostEqual(shares["t1"], 1.19 * poly_fringe_ff(2.57))

    def test_no_resistor(self):
        print("an extraction without res_xhigh_po is refused", flush=True)
        with self.assertRaises(SystemExit):
            poly_fringe.with_fringe(EXTRACTION.replace("res_xhigh_po_0p35", "res_generic_po"))

    def test_no_end(self):
        print("an extraction without .ends is refused", flush=True)
        with self.assertRaises(SystemExit):
            poly_fringe.with_fringe(EXTRACTION.replace(".ends divider", ""))


if __name__ == "__main__":
    result = unittest.main(exit=False, verbosity=0).result
    failed = len(result.failures) + len(result.errors)
    print(f"{result.testsRun - failed} passed, {failed} failed")
    sys.exit(1 if failed or result.testsRun == 0 else 0)
