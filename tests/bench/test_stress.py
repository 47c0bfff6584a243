#!/usr/bin/env python3
"""Device stress bench's measurements"""

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
from ngspice_run import BenchError, flat_devices  # noqa: E402
from stress import control_lines, extremes, quantities, summarise  # noqa: E402

MACRO = """.subckt rodlin vdd vss clk en trim_mode code0 code1 code2 code3 code4 vref vout cmp
XN1 n1 clk vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XP1 n1 clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84
XT1 vout n2 n2 n2 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1
XC1 vout n2 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XR1 vout n2 vss sky130_fd_pr__res_xhigh_po_0p35 L=10
C1 n1 vss 1f
.ends
"""


def found():
    return quantities(flat_devices(MACRO, "rodlin"))


def run_control(lines, sources):
    """Echoed extremes of the control lines over a known set of bench sources."""
    deck = "stress test\n" + sources + ".control\ntran 10n 2u\n" + "\n".join(lines) + "\n.endc\n.end\n"
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "stress.sp"
        path.write_text(deck)
        done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder)
    return done.stdout


class Stress(unittest.TestCase):
    def test_classes_and_signs(self):
        print("stress: each device gives its quantities with the bench's nets", flush=True)
        rows = found()
        kinds = [(kind, quantity) for kind, quantity, *_ in rows]
        self.assertEqual(kinds.count(("nfet_01v8", "vgs")), 2)
        self.assertEqual(kinds.count(("pfet_01v8", "vbs")), 2)
        self.assertEqual(kinds.count(("mim", "across")), 1)
        self.assertEqual(kinds.count(("resistor", "to_body")), 2)
        self.assertNotIn("c1", [name for _, _, name, _, _ in rows])
        pfet = [expression for kind, quantity, _, expression, _ in rows if (kind, quantity) == ("pfet_01v8", "vds")]
        self.assertEqual(pfet, ["-1*(v(xdut.n1)-v(vdd))"])
        mim = [expression for kind, _, _, expression, _ in rows if kind == "mim"]
        self.assertEqual(mim, ["v(vout)-v(xdut.n2)"])
        ground = [expression for kind, quantity, _, expression, _ in rows if (kind, quantity) == ("nfet_01v8", "vds")]
        self.assertEqual(ground, ["1*(v(xdut.n1)-0)"])

    def test_known_extremes(self):
        print("stress: a sine of 1 V on 0.5 V gives its extremes", flush=True)
        rows = [("mim", "across", "xc1", "v(a)-v(b)", ["a", "b"]), ("nfet_01v8", "vds", "xn1", "-1*(v(a)-v(b))", ["a", "b"])]
        sources = "va a 0 sin(0.5 1 1meg)\nvb b 0 0.2\n"
        values = extremes(run_control(control_lines(rows), sources), 2)
        self.assertAlmostEqual(values[0][0], -0.7, delta=0.01)
        self.assertAlmostEqual(values[0][1], 1.3, delta=0.01)
        self.assertAlmostEqual(values[1][0], -1.3, delta=0.01)
        self.assertAlmostEqual(values[1][1], 0.7, delta=0.01)

    def test_worst_in_either_order(self):
        print("stress: the worst device is found in either order", flush=True)
        rows = [("mim", "across", "xcore.x1", "", ["xcore.na1", "xcore.ba1"]),
                ("mim", "across", "xcore.x2", "", ["xcore.na1", "xcore.ba1"]),
                ("nfet_01v8", "vds", "xn1", "", ["a", "b"]), ("nfet_01v8", "vds", "xn2", "", ["a", "b"])]
        for values in ({0: (-0.5, 4.0), 1: (-1.0, 5.2), 2: (-2.1, 1.0), 3: (0.0, 1.9)},
                       {0: (-1.0, 5.2), 1: (-0.5, 4.0), 2: (0.0, 1.9), 3: (-2.1, 1.0)}):
            classes, mims = summarise(rows, values)
            self.assertEqual(classes[("mim", "across")]["high"][0], 5.2)
            self.assertEqual(classes[("mim", "across")]["low"][0], -1.0)
            self.assertEqual(classes[("nfet_01v8", "vds")]["high"][0], 2.1)
            self.assertEqual(mims["xcore na1-ba1"], (-1.0, 5.2))
        self.assertEqual(summarise(rows, {0: (-0.5, 4.0), 1: (-1.0, 5.2), 2: (-2.1, 1.0), 3: (0.0, 1.9)})[0]
                         [("nfet_01v8", "vds")]["high"][1], "xn1")

    def test_missing_or_garbled_extremes_fail(self):
        print("stress: a missing or garbled value fails", flush=True)
        with self.assertRaises(BenchError):
            extremes("stress 0 -1 2\n", 2)
        with self.assertRaises(BenchError):
            extremes("stress 0 -1 2\nstress 1 nan? 2\n", 2)
        with self.assertRaises(BenchError):
            extremes("stress 0 -1 2\nstress 1  \n", 2)
        with self.assertRaises(BenchError):
            extremes("stress 0 -1 2\nstress 1 nan 2\n", 2)


if __name__ == "__main__":
    result = unittest.main(exit=False, verbosity=0).result
    failed = len(result.failures) + len(result.errors)
    print(f"{result.testsRun - failed} passed, {failed} failed")
    sys.exit(1 if failed or result.testsRun == 0 else 0)
