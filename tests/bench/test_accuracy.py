#!/usr/bin/env python3
"""Accuracy bench arithmetic"""

import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import accuracy  # noqa: E402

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
        results = accuracy.parse_log(LOG, "trim", 0, ["supply", "vout_mean"], 2.76e-5)
        self.assertEqual(results["supply"], 1.8)
        self.assertEqual(results["vout_mean"], 5.555)

    def test_missing_value_fails(self):
        print("parse_log: a missing value fails", flush=True)
        with self.assertRaises(accuracy.BenchError):
            accuracy.parse_log(LOG, "trim", 0, ["supply", "done_at"], 2.76e-5)

    def test_garbled_value_fails(self):
        print("parse_log: a garbled value fails", flush=True)
        with self.assertRaises(accuracy.BenchError):
            accuracy.parse_log(LOG.replace("5.5550", "5.5.5"), "trim", 0, ["vout_mean"], 2.76e-5)

    def test_short_run_fails(self):
        print("parse_log: a run that stopped early fails", flush=True)
        with self.assertRaises(accuracy.BenchError):
            accuracy.parse_log(LOG, "trim", 0, ["vout_mean"], 4e-5)

    def test_error_line_fails(self):
        print("parse_log: an error line or a bad status fails", flush=True)
        with self.assertRaises(accuracy.BenchError):
            accuracy.parse_log(LOG + "doAnalyses: TRAN:  Timestep too small\n", "trim", 0, ["vout_mean"], 2.76e-5)
        with self.assertRaises(accuracy.BenchError):
            accuracy.parse_log(LOG, "trim", 1, ["vout_mean"], 2.76e-5)


if __name__ == "__main__":
    result = unittest.main(exit=False, verbosity=0).result
    failed = len(result.failures) + len(result.errors)
    print(f"{result.testsRun - failed} passed, {failed} failed")
    sys.exit(1 if failed or result.testsRun == 0 else 0)
