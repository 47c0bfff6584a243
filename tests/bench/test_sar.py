#!/usr/bin/env python3
"""Tap reading of the sar bench and the trim targets"""

import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import sar  # noqa: E402
import trim_targets  # noqa: E402
from ngspice_run import BenchError  # noqa: E402

NODES = [1.36 - 0.009 * index for index in range(sar.CODES)]


def results(taps, vout=5.5):
    values = {"vout_end": vout}
    values.update({f"node{index}": node for index, node in enumerate(NODES)})
    values.update({f"tap{code}": tap for code, tap in enumerate(taps)})
    return values


class TapRatios(unittest.TestCase):
    def test_taps_in_order(self):
        print("tap_ratios: taps a little off their nodes give the nodes' ratios", flush=True)
        taps = [node - 0.002 * (code % 2) for code, node in enumerate(NODES)]
        ratios = sar.tap_ratios(results(taps))
        self.assertAlmostEqual(ratios[0], NODES[0] / 5.5, places=12)
        self.assertAlmostEqual(ratios[31], NODES[31] / 5.5, places=12)

    def test_permuted_taps(self):
        print("tap_ratios: a tree that swaps two codes gives their ratios swapped", flush=True)
        taps = list(NODES)
        taps[3], taps[20] = taps[20], taps[3]
        ratios = sar.tap_ratios(results(taps))
        self.assertAlmostEqual(ratios[3], NODES[20] / 5.5, places=12)
        self.assertAlmostEqual(ratios[20], NODES[3] / 5.5, places=12)

    def test_tap_between_nodes_fails(self):
        print("tap_ratios: a tap halfway between two nodes fails", flush=True)
        taps = list(NODES)
        taps[7] = 0.5 * (NODES[7] + NODES[8])
        with self.assertRaises(BenchError):
            sar.tap_ratios(results(taps))

    def test_wrong_output_fails(self):
        print("tap_ratios: a run that did not hold VOUT at 5.5 V fails", flush=True)
        with self.assertRaises(BenchError):
            sar.tap_ratios(results(list(NODES), vout=2.0))


class Targets(unittest.TestCase):
    def test_quarter_code_either_side(self):
        print("targets: a quarter code below and above the code 16 threshold", flush=True)
        ratios = [node / 5.5 for node in NODES]
        threshold = 1.2 / ratios[16]
        step = 1.2 / ratios[17] - threshold
        (below, low_code), (above, high_code) = trim_targets.targets(ratios)
        self.assertAlmostEqual(below, threshold - 0.25 * step, places=12)
        self.assertAlmostEqual(above, threshold + 0.25 * step, places=12)
        self.assertEqual((low_code, high_code), (15, 16))
        self.assertLess(below, above)


if __name__ == "__main__":
    result = unittest.main(exit=False, verbosity=0).result
    failed = len(result.failures) + len(result.errors)
    print(f"{result.testsRun - failed} passed, {failed} failed")
    sys.exit(1 if failed else 0)
