#!/usr/bin/env python3
"""Tub sidewall generator"""

import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "layout"))
import tub_junctions  # noqa: E402
from tub_junctions import GeneratorError  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = Path(PDK_ROOT) / "sky130A" / "libs.tech" / "combined" / "continuous"

EXTRACTION = """* core, extracted by Magic
.subckt core VDD VSS PHI1A PHI2A PHI1B PHI2B VOUT
X0 na1 ba1 sky130_fd_pr__cap_mim_m3_1 l=2.4 w=2.4
{nodes}
Cw0 PHI1A PHI2A 1.6e-14
.ends core
"""


def extraction(missing=None):
    nodes = [f"Cw{branch}{k} n{branch}{k} VSS 1e-16" for branch in "ab" for k in range(1, 11)
             if f"n{branch}{k}" != missing]
    return EXTRACTION.format(nodes="\n".join(nodes))


def drawing(path, heights=None, count=11, capm=True):
    """A GDS with a MIM array and count tubs above and below it, tub k at x = 10 k, in random order."""
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    dnwell = layout.layer(*tub_junctions.DNWELL)
    if capm:
        top.shapes(layout.layer(*tub_junctions.CAPM)).insert(db.Box(0, 0, 120000, 10000))
    heights = heights or {"a": 4.15, "b": 4.65}
    for k in [5, 0, 10, 3, 7, 1, 9, 2, 8, 4, 6][:count]:
        x = 10000 * k
        top.shapes(dnwell).insert(db.Box(x, 13000, x + 4100, 13000 + int(heights["a"] * 1000)))
        top.shapes(dnwell).insert(db.Box(x, -3000 - int(heights["b"] * 1000), x + 4100, -3000))
    layout.write(str(path))


class Sidewall(unittest.TestCase):
    def test_charge_equals_the_kit_junction(self):
        print("sidewall: charge from 0 to 4.75 V agrees with the kit's ps2dn in ngspice at ss and -20 C",
              flush=True)
        card = tub_junctions.junction_card(PDK_ROOT, "ss")
        expected = tub_junctions.sidewall(card, 16.5, 4.75, -20)
        with tempfile.TemporaryDirectory() as folder:
            Path(folder, ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
            includes = "\n".join(f".include {KIT / name}" for name in (
                "parameters_fet_ss.spice", "parameters_res_low.spice", "parameters_cap_low.spice",
                "models_global.spice", "models_diodes.spice"))
            Path(folder, "tub.sp").write_text(f"""Tub sidewall charge
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
{includes}
.temp -20
vramp node 0 pwl(0 0 1u 4.75)
xtub 0 node sky130_fd_pr__model__parasitic__diode_ps2dn area=1e-6 perim=16.5
.control
set num_threads=1
tran 1n 1u
meas tran charge integ i(vramp) from=0 to=1u
let capacitance = -charge / 4.75
echo "result $&capacitance"
.endc
.end
""")
            run = subprocess.run(["ngspice", "-b", "tub.sp"], cwd=folder, capture_output=True, text=True)
        lines = [line for line in run.stdout.splitlines() if line.startswith("result ")]
        self.assertEqual(run.returncode, 0)
        self.assertEqual(len(lines), 1)
        self.assertAlmostEqual(float(lines[0].split()[1]) / expected, 1, delta=0.005)

    def test_below_the_zero_bias_capacitance(self):
        print("sidewall: the charge-equivalent capacitance falls with the level and stays below zero bias",
              flush=True)
        card = tub_junctions.junction_card(PDK_ROOT, "tt")
        zero_bias = card["cjsw"] * (1 + card["ctp"] * (27 - card["tref"])) * 10
        low = tub_junctions.sidewall(card, 10, 1.0, 27)
        high = tub_junctions.sidewall(card, 10, 6.0, 27)
        self.assertLess(high, low)
        self.assertLess(low, zero_bias)
        self.assertGreater(high, 0.5 * zero_bias)

    def test_corners_in_order(self):
        print("junction_card: the slow corner has more sidewall capacitance than the fast", flush=True)
        slow = tub_junctions.junction_card(PDK_ROOT, "ss")["cjsw"]
        typical = tub_junctions.junction_card(PDK_ROOT, "tt")["cjsw"]
        fast = tub_junctions.junction_card(PDK_ROOT, "ff")["cjsw"]
        self.assertGreater(slow, typical)
        self.assertGreater(typical, fast)
        self.assertAlmostEqual(typical, 0.81664e-15, delta=1e-20)

    def test_missing_kit_fails(self):
        print("junction_card: a kit that is not there fails", flush=True)
        with self.assertRaises(GeneratorError):
            tub_junctions.junction_card("/nonexistent", "ss")


class Drawing(unittest.TestCase):
    def found(self, heights):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder, "core.gds")
            drawing(path, heights=heights)
            return tub_junctions.tubs(path)

    def test_tubs_by_branch_and_place(self):
        print("tubs: A above the array and B below, each from the VDD end, with their perimeters", flush=True)
        found = self.found({"a": 4.15, "b": 4.65})
        self.assertEqual([round(x, 3) for x, perimeter in found["a"]], [10 * k + 2.05 for k in range(11)])
        self.assertAlmostEqual(found["a"][0][1], 16.5, places=6)
        self.assertAlmostEqual(found["b"][0][1], 17.5, places=6)

    def test_branches_swapped(self):
        print("tubs: the taller tubs are found in B when drawn below, and in A when drawn above", flush=True)
        found = self.found({"a": 4.65, "b": 4.15})
        self.assertAlmostEqual(found["a"][4][1], 17.5, places=6)
        self.assertAlmostEqual(found["b"][4][1], 16.5, places=6)

    def test_missing_tub_fails(self):
        print("tubs: a branch with ten tubs fails", flush=True)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder, "core.gds")
            drawing(path, count=10)
            with self.assertRaises(GeneratorError):
                tub_junctions.tubs(path)

    def test_missing_array_or_layout_fails(self):
        print("tubs: no MIM array, or no layout, fails", flush=True)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder, "core.gds")
            drawing(path, capm=False)
            with self.assertRaises(GeneratorError):
                tub_junctions.tubs(path)
            with self.assertRaises(GeneratorError):
                tub_junctions.tubs(Path(folder, "none.gds"))


class Netlist(unittest.TestCase):
    shapes = {branch: [(10.0 * k, 16.5) for k in range(11)] for branch in "ab"}

    def test_capacitors_inside_the_core(self):
        print("with_junctions: one capacitor a tub, on VDD and the pump nodes, before .ends", flush=True)
        card = tub_junctions.junction_card(PDK_ROOT, "ss")
        text = tub_junctions.with_junctions(extraction(), self.shapes, card)
        lines = text.splitlines()
        added = [line for line in lines if line.startswith("Ctub_")]
        self.assertTrue(lines[0].startswith("* Generated by layout/tub_junctions.py"))
        self.assertEqual(len(added), 22)
        self.assertIn("Ctub_a0 VDD VSS", text)
        self.assertIn("Ctub_b10 nb10 VSS", text)
        self.assertLess(lines.index(added[-1]), lines.index(".ends core"))
        values = [float(line.split()[3]) for line in added[:11]]
        self.assertEqual(values, sorted(values, reverse=True))

    def test_missing_node_fails(self):
        print("with_junctions: an extraction without node nb7 fails", flush=True)
        card = tub_junctions.junction_card(PDK_ROOT, "ss")
        with self.assertRaises(GeneratorError):
            tub_junctions.with_junctions(extraction(missing="nb7"), self.shapes, card)

    def test_garbled_extraction_fails(self):
        print("with_junctions: an extraction without .ends fails", flush=True)
        card = tub_junctions.junction_card(PDK_ROOT, "ss")
        with self.assertRaises(GeneratorError):
            tub_junctions.with_junctions(extraction().replace(".ends core", ""), self.shapes, card)


if __name__ == "__main__":
    result = unittest.main(exit=False, verbosity=0).result
    failed = len(result.failures) + len(result.errors)
    print(f"{result.testsRun - failed} passed, {failed} failed")
    sys.exit(1 if failed else 0)
