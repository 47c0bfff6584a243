#!/usr/bin/env python3
"""Unit table and precharge"""

import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "cells"))
sys.path.insert(0, str(ROOT / "benches"))
import gen_units  # noqa: E402
import precharge  # noqa: E402


class Slope(unittest.TestCase):
    def test_share_against_the_plan_table(self):
        print("eq. (18) against the values typed from the plan", flush=True)
        for ratio, slope, expected in ((1.0, -0.3, 0.96), (0.8, -0.7, 1.09), (0.2, -0.5, 0.68), (0.5, -0.1, 0.95)):
            self.assertAlmostEqual(gen_units.share(10, slope, ratio), expected, delta=0.006)

    def test_uniform_ladder_is_its_own_twin(self):
        for ratio in (0.2, 1.0):
            self.assertAlmostEqual(gen_units.share(10, 0.0, ratio), 1.0, places=12)
            self.assertAlmostEqual(gen_units.tau_ratio(10, 0.0, ratio), 1.0, places=12)

    def test_best_slope_moves_with_the_load(self):
        self.assertEqual(gen_units.best_slope(10, 1.0), -0.27)
        self.assertEqual(gen_units.best_slope(10, 0.2), -0.56)

    def test_units_keep_the_columns(self):
        for columns in (50, 57, 65):
            counts = gen_units.units(columns, -0.3)
            self.assertEqual(sum(counts), columns)
            self.assertEqual(counts, sorted(counts, reverse=True))

    def test_fitted_slope(self):
        self.assertAlmostEqual(gen_units.fitted_slope([12 - k for k in range(1, 11)]), -9 / 13, places=9)
        self.assertAlmostEqual(gen_units.fitted_slope([5] * 10), 0.0, places=12)
        self.assertGreater(gen_units.fitted_slope(list(range(1, 11))), 0)


class Table(unittest.TestCase):
    def read(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "units.txt"
            path.write_text(text)
            return gen_units.read_table(path)

    def rows(self, counts):
        return "# header\n" + "".join(f"{k} {a} {2 * a}\n" for k, a in enumerate(counts, 1))

    def test_reads_both_branches(self):
        table = self.read(self.rows([9, 8, 8, 7, 7, 6, 6, 5, 5, 4]))
        self.assertEqual(table["a"][0], 9)
        self.assertEqual(table["b"][9], 8)

    def test_refuses_a_bad_table(self):
        print("garbled, short and unordered tables", flush=True)
        good = self.rows([5] * 10)
        for text in (good.replace("3 5 10", "3 5 ten"), self.rows([5] * 9), good.replace("4 5 10", "5 5 10"),
                     good.replace("6 5 10", "6 5"), good.replace("7 5 10", "7 0 10"), ""):
            with self.assertRaises(ValueError):
                self.read(text)

    def test_committed_table_is_the_generator_output(self):
        table = gen_units.read_table()
        self.assertEqual(sum(table["a"]), gen_units.COLUMNS)
        slope, _, _, _ = gen_units.design_point(sum(table["a"]))
        self.assertEqual(table["a"], gen_units.units(sum(table["a"]), slope))
        self.assertEqual(table["b"], [2 * count for count in table["a"]])

    def test_committed_schematics_follow_the_table(self):
        print("ladder and driver schematics against cells/gen_ladder.py", flush=True)
        with tempfile.TemporaryDirectory() as folder:
            cells = Path(folder) / "cells"
            cells.mkdir()
            for name in ("gen_ladder.py", "gen_units.py", "ladder_units.txt"):
                shutil.copy(ROOT / "cells" / name, cells / name)
            subprocess.run([sys.executable, "cells/gen_ladder.py"], cwd=folder, check=True, capture_output=True)
            written = sorted(path.name for path in cells.glob("*.s[cy][hm]"))
            self.assertEqual(len(written), 8)
            for name in written:
                self.assertEqual((cells / name).read_text(), (ROOT / "cells" / name).read_text(), name)


class Precharge(unittest.TestCase):
    def test_ideal_uniform_ladder(self):
        print("precharge of an ideal uniform ladder", flush=True)
        vdd, vout = 1.8, 5.42
        levels = precharge.levels([5] * 10, 0.0, drop=0.0, vout=vout)
        for k, (p, q) in enumerate(levels, 1):
            expected = k * vdd - k / 10 * (11 * vdd - vout)
            self.assertAlmostEqual(p * vdd - q, expected, places=9)

    def test_swing_and_drop(self):
        units = [1] * 10
        levels = precharge.levels(units, gen_units.UNIT_FF, drop=0.5, vout=5.42)
        for k, (p, q) in enumerate(levels, 1):
            open_circuit = 1.8 * (1 + 0.5 * (k - 1)) - 0.5 * k
            self.assertAlmostEqual(p * 1.8 - q, open_circuit - k / 10 * (5.3 - 5.42), places=9)

    def test_last_node_sits_below_vout(self):
        levels = precharge.levels(gen_units.read_table()["a"], precharge.NODE_PARASITIC_FF["a"])
        p, q = levels[-1]
        self.assertLess(p * 1.8 - q, precharge.VOUT_START)

    def test_string_levels(self):
        print("divider string levels against the divider's own tap ratios", flush=True)
        sys.path.insert(0, str(ROOT / "cells"))
        import gen_divider
        d = gen_divider.design()
        levels = precharge.string_levels(vout=1.0)
        self.assertAlmostEqual(levels["t0"], d["a0"], delta=0.005)
        self.assertAlmostEqual(levels["t31"], d["a31"], delta=0.005)
        values = list(levels.values())
        self.assertEqual(values, sorted(values, reverse=True))
        self.assertEqual(len(values), 3 + 32)

    def test_committed_include_is_the_generator_output(self):
        text = precharge.include_text(gen_units.read_table())
        self.assertEqual((ROOT / "benches" / "precharge.inc").read_text(), text)


if __name__ == "__main__":
    result = unittest.main(exit=False, verbosity=0).result
    failed = len(result.failures) + len(result.errors)
    print(f"{result.testsRun - failed} passed, {failed} failed")
    sys.exit(1 if failed or result.testsRun == 0 else 0)
