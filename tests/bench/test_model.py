#!/usr/bin/env python3
"""Model bench arithmetic"""

import math
import shutil
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402
from ngspice_run import BenchError  # noqa: E402

LADDER = """.subckt ladder_{branch} VDD B1 B2 VOUT VSS
XC1_0 N1 B1 sky130_fd_pr__cap_mim_m3_1 W=2.4 L=2.4 MF=1 m=1
XC1_1 N1 B1 sky130_fd_pr__cap_mim_m3_1 W=2.4 L=2.4 MF=1 m=1
XC2_0 N2 B2 sky130_fd_pr__cap_mim_m3_1 W=2.4 L=2.4 MF=1 m=1
XM1 N1 N1 VDD VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.5
.ends
"""


class LoadLine(unittest.TestCase):
    def test_known_answer_both_orders(self):
        print("load_line: 12 V behind 5 Mohm, points in both orders", flush=True)
        points = [(5.3, (12 - 5.3) / 5e6), (5.5, (12 - 5.5) / 5e6)]
        for ordered in (points, points[::-1]):
            voc, rcp = model.load_line(ordered)
            self.assertAlmostEqual(voc, 12.0, places=9)
            self.assertAlmostEqual(rcp, 5e6, delta=1e-3)

    def test_no_current_fails(self):
        print("load_line: a point without output current fails", flush=True)
        with self.assertRaises(BenchError):
            model.load_line([(5.3, 1e-6), (5.5, 0.0)])
        with self.assertRaises(BenchError):
            model.load_line([(5.3, 1e-6), (5.5, 1e-6)])

    def test_negative_resistance_fails(self):
        print("load_line: current rising with VOUT fails", flush=True)
        with self.assertRaises(BenchError):
            model.load_line([(5.3, 1e-6), (5.5, 1.2e-6)])


class Distribution(unittest.TestCase):
    def test_slope_of_the_ladder(self):
        print("slope: 11 down to 2 units is a = -9/13, and a uniform ladder is 0", flush=True)
        self.assertAlmostEqual(model.slope([12 - k for k in range(1, 11)]), -9 / 13, places=9)
        self.assertAlmostEqual(model.slope([3.0] * 10), 0.0, places=12)
        self.assertAlmostEqual(model.slope([k + 1 for k in range(1, 11)]), 9 / 13, places=9)

    def test_self_capacitance_of_a_uniform_ladder(self):
        print("self_capacitance: A(N) CTOT at a = 0, less at a negative slope", flush=True)
        self.assertAlmostEqual(model.self_capacitance(1.0, 0.0, 10), 432 / 1320, places=12)
        self.assertLess(model.self_capacitance(1.0, -0.5, 10), model.self_capacitance(1.0, 0.0, 10))


class Netlist(unittest.TestCase):
    def test_units_by_stage(self):
        print("mim_sizes: units of each stage of both branches", flush=True)
        text = LADDER.format(branch="a") + LADDER.format(branch="b")
        stages = model.mim_sizes(text, stages=2)
        self.assertEqual(len(stages[("a", 1)]), 2)
        self.assertEqual(len(stages[("b", 2)]), 1)
        self.assertEqual(stages[("a", 1)][0], (2.4, 2.4))

    def test_missing_stage_fails(self):
        print("mim_sizes: a stage without a capacitor fails", flush=True)
        text = LADDER.format(branch="a") + LADDER.format(branch="b").replace("XC2_0", "* XC2_0")
        with self.assertRaises(BenchError):
            model.mim_sizes(text, stages=2)

    def test_missing_cell_fails(self):
        print("mim_sizes: a netlist without ladder_b fails", flush=True)
        with self.assertRaises(BenchError):
            model.mim_sizes(LADDER.format(branch="a"), stages=2)


class Pump(unittest.TestCase):
    RUNS = [("a", (5.3, 5.5), 1.8), ("b", (5.3, 5.5), 1.8), ("a", (5.4,), 1.7), ("b", (5.4,), 1.7)]

    def results(self, voc=(11.0, 11.5), rcp=(11e6, 5.5e6), alpha=(0.8, 0.85), tau=(6e-6, 5e-6)):
        values = {}
        for index, (branch, points, supply) in enumerate(self.RUNS):
            side = model.BRANCHES.index(branch)
            open_circuit = voc[side] - (1.8 - supply) * (1 + model.STAGES * alpha[side])
            values[f"stop{index}"] = model.FIT_END * len(points)
            for point, level in enumerate(points):
                current = (open_circuit - level) / rcp[side]
                values.update({f"iout{index}_{point}": current, f"early{index}_{point}": current,
                               f"vout{index}_{point}": level,
                               f"idd{index}_{point}": -(model.STAGES + 1) * current - 1e-6})
        rise = {}
        for side in range(2):
            rise[f"start{side}"] = 0.0
            rise[f"rise{side}"] = tau[side] * math.log(voc[side] / (voc[side] - model.SETTLED_V))
        return values, rise

    def test_known_parameters(self):
        print("fit_pump: Voc, RCP, alpha, VD and CCP of two known branches", flush=True)
        values, rise = self.results()
        loads = {"a": 1e-12 / 3, "b": 2e-12 / 3}
        ctot = {"a": 1e-12, "b": 2e-12}
        model.check_pump(values, self.RUNS)
        parameters = model.fit_pump(values, self.RUNS, 1.8, ctot, rise, loads)
        self.assertAlmostEqual(parameters["voc_a"], 11.0, places=6)
        self.assertAlmostEqual(parameters["rcp_b"] / 5.5e6, 1.0, places=6)
        self.assertAlmostEqual(parameters["alpha_a"], 0.8, places=6)
        self.assertAlmostEqual(parameters["alpha_b"], 0.85, places=6)
        self.assertAlmostEqual(parameters["vd_a"], (1.8 * 9.0 - 11.0) / 11, places=6)
        self.assertAlmostEqual(parameters["ccp_a"] / (6e-6 / 11e6 - loads["a"]), 1.0, places=6)
        self.assertAlmostEqual(parameters["ccp_b"] / (5e-6 / 5.5e6 - loads["b"]), 1.0, places=6)
        self.assertAlmostEqual(parameters["beta_a"], 1e-6 / (model.CLOCK_HZ * 1e-12 * 1.8), places=6)

    def test_absent_current_fails(self):
        print("check_pump: a branch without output current fails", flush=True)
        values, rise = self.results()
        values["iout1_0"] = -2e-12
        with self.assertRaises(BenchError):
            model.check_pump(values, self.RUNS)

    def test_moving_current_fails(self):
        print("check_pump: an output current still moving fails", flush=True)
        values, rise = self.results()
        values["early0_1"] = 1.1 * values["iout0_1"]
        with self.assertRaises(BenchError):
            model.check_pump(values, self.RUNS)

    def test_short_run_fails(self):
        print("check_pump: a run that stopped early fails", flush=True)
        values, rise = self.results()
        values["stop2"] = 0.5 * model.FIT_END
        with self.assertRaises(BenchError):
            model.check_pump(values, self.RUNS)

    def test_no_rise_fails(self):
        print("fit_pump: a branch whose rise never crossed 5.39 V fails", flush=True)
        values, rise = self.results()
        rise["rise0"] = -1.0
        with self.assertRaises(BenchError):
            model.fit_pump(values, self.RUNS, 1.8, {"a": 1e-12, "b": 2e-12}, rise, {"a": 1e-13, "b": 2e-13})


@unittest.skipIf(shutil.which("iverilog") is None or shutil.which("vvp") is None, "Icarus Verilog is needed")
class ModelRun(unittest.TestCase):
    def test_single_pole_rise(self):
        print("run_model: one branch rises as Voc (1 - exp(-t/tau)) to within a cycle", flush=True)
        with tempfile.TemporaryDirectory() as folder:
            directory = Path(folder)
            parameters = directory / "parameters.txt"
            # both branches pump from EN, 5 Mohm together into the bench's 2 pF
            parameters.write_text("alpha_a 1\nalpha_b 1\nvd_a 0.6\nvd_b 0.6\nrcp_a 10e6\nrcp_b 10e6\n"
                                  "ccp_a 0\nccp_b 0\nrdiv 1e15\ncdiv 0\n")
            rise = model.run_model(ROOT, directory, parameters, 1.8, 0)
            voc = 1.8 + 10 * (1.8 - 0.6) - 0.6
            expected = 5e6 * 2e-12 * math.log(voc / (voc - model.SETTLED_V)) * 1e6 + 0.1
            self.assertAlmostEqual(rise, expected, delta=0.1)

    def test_unknown_parameter_fails(self):
        print("run_model: an unknown parameter name fails", flush=True)
        with tempfile.TemporaryDirectory() as folder:
            directory = Path(folder)
            parameters = directory / "parameters.txt"
            parameters.write_text("rcp_a 10e6\nresistance 5\n")
            with self.assertRaises(BenchError):
                model.run_model(ROOT, directory, parameters, 1.8, 0)


if __name__ == "__main__":
    result = unittest.main(exit=False, verbosity=0).result
    failed = len(result.failures) + len(result.errors)
    print(f"{result.testsRun - failed} passed, {failed} failed")
    sys.exit(1 if failed else 0)
