#!/usr/bin/env python3
"""Accuracy bench arithmetic"""

import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import accuracy  # noqa: E402
import ngspice_run  # noqa: E402

LOG = """Circuit: rodlin trim
result stop 2.76e-05
result supply 1.8
result vout_mean 5.5550
"""


class ErrorPercent(unittest.TestCase):
    def test_known_answers(self):
        print("error_pct: known answers", flush=True)
        self.assertAlmostEqual(accuracy.error_pct(5.555), 1.0, places=9)
        self.assertAlmostEqual(accuracy.error_pct(5.445), -1.0, places=9)
        self.assertAlmostEqual(accuracy.error_pct(5.5), 0.0, places=9)


class DecodeCode(unittest.TestCase):
    def test_bit_order(self):
        print("decode_code: bit order both ways", flush=True)
        self.assertEqual(accuracy.decode_code([1.8, 0, 0, 0, 0], 1.8), 1)
        self.assertEqual(accuracy.decode_code([0, 0, 0, 0, 1.8], 1.8), 16)
        self.assertEqual(accuracy.decode_code([1.8, 1.8, 0, 1.8, 0], 1.8), 11)
        self.assertEqual(accuracy.decode_code([0, 1.8, 0, 1.8, 1.8], 1.8), 26)

    def test_level_between_rails_fails(self):
        print("decode_code: a pin between the rails fails", flush=True)
        with self.assertRaises(accuracy.BenchError):
            accuracy.decode_code([1.8, 0.9, 0, 0, 0], 1.8)

    def test_missing_bit_fails(self):
        print("decode_code: a missing bit fails", flush=True)
        with self.assertRaises(accuracy.BenchError):
            accuracy.decode_code([1.8, 0, 0, 0], 1.8)


class ParseLog(unittest.TestCase):
    def test_values(self):
        print("parse_log: values of a good run", flush=True)
        results = ngspice_run.parse_log(LOG, "trim", 0, ["supply", "vout_mean"], 2.76e-5)
        self.assertEqual(results["supply"], 1.8)
        self.assertEqual(results["vout_mean"], 5.555)

    def test_missing_value_fails(self):
        print("parse_log: a missing value fails", flush=True)
        with self.assertRaises(accuracy.BenchError):
            ngspice_run.parse_log(LOG, "trim", 0, ["supply", "done_at"], 2.76e-5)

    def test_garbled_value_fails(self):
        print("parse_log: a garbled value fails", flush=True)
        with self.assertRaises(accuracy.BenchError):
            ngspice_run.parse_log(LOG.replace("5.5550", "5.5.5"), "trim", 0, ["vout_mean"], 2.76e-5)

    def test_short_run_fails(self):
        print("parse_log: a run that stopped early fails", flush=True)
        with self.assertRaises(accuracy.BenchError):
            ngspice_run.parse_log(LOG, "trim", 0, ["vout_mean"], 4e-5)

    def test_error_line_fails(self):
        print("parse_log: an error line or a bad status fails", flush=True)
        with self.assertRaises(accuracy.BenchError):
            ngspice_run.parse_log(LOG + "doAnalyses: TRAN:  Timestep too small\n", "trim", 0, ["vout_mean"], 2.76e-5)
        with self.assertRaises(accuracy.BenchError):
            ngspice_run.parse_log(LOG, "trim", 1, ["vout_mean"], 2.76e-5)

    def test_ignored_start_level_fails(self):
        print("parse_log: an .ic that ngspice ignored fails", flush=True)
        warning = "Warning : IC on non-existent node - xdivider.sel0, ignored\n"
        with self.assertRaises(accuracy.BenchError):
            ngspice_run.parse_log(warning + LOG, "trim", 0, ["vout_mean"], 2.76e-5)


class TrialLength(unittest.TestCase):
    def test_hold_from_the_logic(self):
        print("hold_cycles: read from the parameter, a missing one fails", flush=True)
        with tempfile.TemporaryDirectory() as folder:
            source = Path(folder) / "ctrl.sv"
            source.write_text("module m #(\n    parameter int HOLD_CYCLES = 12\n) ();\nendmodule\n")
            self.assertEqual(accuracy.hold_cycles(source), 12)
            source.write_text("module m #(parameter int HOLD = 12) ();\nendmodule\n")
            with self.assertRaises(accuracy.BenchError):
                accuracy.hold_cycles(source)
            with self.assertRaises(accuracy.BenchError):
                accuracy.hold_cycles(Path(folder) / "absent.sv")

    def test_end_grows_with_the_hold(self):
        print("trim_end: five trials of hold + 1 cycles", flush=True)
        self.assertAlmostEqual(accuracy.trim_end(9) - accuracy.trim_end(4), 5 * 5 * 100e-9, places=15)
        self.assertGreater(accuracy.trim_end(4), accuracy.START_AT + 25 * 100e-9)


class OutputGates(unittest.TestCase):
    MACRO = """.subckt rodlin VDD VSS
xcore VDD VSS PHI1A PHI2A PHI1B PHI2B VOUT core
.ends
"""
    CORE = """.subckt core VDD VSS PHI1A PHI2A PHI1B PHI2B VOUT
xdriversa PHI1A PHI2A BA1 VDD VSS drivers_a
xladdera VDD BA1 VOUT VSS NA1 ladder_a
xladderb VDD BB1 VOUT VSS NB1 ladder_b
.ends
"""
    LEAVES = """.subckt ladder_a VIN B1 VOUT VSS N1
XM0 N1 VIN VIN VIN sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1
XM1 N1 N1 VOUT N1 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1
.ends
.subckt ladder_b VIN B1 VOUT VSS N1
XM0 N1 VIN VIN VIN sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2
XM1 N9 N9 VOUT N9 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2
.ends
.subckt drivers_a PHI1 PHI2 B1 VDD VSS
.ends
"""
    EXTRACTED = """.subckt core VDD VSS PHI1A PHI2A PHI1B PHI2B VOUT
X0 na1 VDD VDD VDD sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X1 VOUT xladderb_n9 xladderb_n9 xladderb_n9 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X2 VOUT na1 na1 na1 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.ends
"""

    def test_each_branch_its_own_gate(self):
        print("output_gates: one gate per branch, each from its own cell", flush=True)
        gates = accuracy.output_gates(self.LEAVES + self.CORE, self.MACRO)
        self.assertEqual(gates, ["xdut.xcore.na1", "xdut.xcore.xladderb.n9"])

    def test_extraction_gives_the_same(self):
        print("output_gates: the flat extraction, source and drain swapped, gives the same gates", flush=True)
        gates = accuracy.output_gates(self.EXTRACTED, self.MACRO)
        self.assertEqual(gates, ["xdut.xcore.na1", "xdut.xcore.xladderb_n9"])

    def test_missing_output_device_fails(self):
        print("output_gates: a core with no output device fails", flush=True)
        leaves = self.LEAVES.replace("XM1 N9 N9 VOUT", "XM1 N9 N9 N10").replace("XM1 N1 N1 VOUT", "XM1 N1 N1 N2")
        with self.assertRaises(accuracy.BenchError):
            accuracy.output_gates(leaves + self.CORE, self.MACRO)


if __name__ == "__main__":
    result = unittest.main(exit=False, verbosity=0).result
    failed = len(result.failures) + len(result.errors)
    print(f"{result.testsRun - failed} passed, {failed} failed")
    sys.exit(1 if failed or result.testsRun == 0 else 0)
