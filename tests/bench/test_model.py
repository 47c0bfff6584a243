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

LADDER = """.subckt ladder_{branch} VDD B1 B2 VOUT VSS N1 N2
XC1_0 N1 B1 sky130_fd_pr__cap_mim_m3_1 W=2.4 L=2.4 MF=1 m=1
XC1_1 N1 B1 sky130_fd_pr__cap_mim_m3_1 W=2.4 L=2.4 MF=1 m=1
XC2_0 N2 B2 sky130_fd_pr__cap_mim_m3_1 W=2.4 L=2.4 MF=1 m=1
XM1 N1 N1 VDD VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.5
.ends
"""

CORE = """.subckt core VDD VSS PHI1A PHI2A PHI1B PHI2B VOUT
xladdera VDD BA1 BA2 VOUT VSS NA1 NA2 ladder_a
xladderb VDD BB1 BB2 VOUT VSS NB1 NB2 ladder_b
cwire VOUT VSS 10f
.ends core
"""

# the same core as a flat extraction
EXTRACTED = """.subckt core VDD VSS PHI1A PHI2A PHI1B PHI2B VOUT
X0 na1 ba1 sky130_fd_pr__cap_mim_m3_1 l=2.4 w=2.4
X1 nb2 bb2 sky130_fd_pr__cap_mim_m3_1 l=2.4 w=2.4
X2 na2 ba2 sky130_fd_pr__cap_mim_m3_1 l=2.4 w=2.4
X3 nb1 bb1 sky130_fd_pr__cap_mim_m3_1 l=2.4 w=2.4
X4 na1 ba1 sky130_fd_pr__cap_mim_m3_1 l=2.4 w=2.4
X5 nb1 bb1 sky130_fd_pr__cap_mim_m3_1 l=2.4 w=2.4
Cw0 na1 VSS 1e-16
.ends core
"""


class LoadLine(unittest.TestCase):
    def test_known_answer_both_orders(self):
        print("load_line: 12 V behind 5 Mohm, points in both orders", flush=True)
        points = [(5.3, (12 - 5.3) / 5e6), (5.5, (12 - 5.5) / 5e6)]
        for ordered in (points, points[::-1]):
            voc, rcp = model.load_line(ordered)
            self.assertAlmostEqual(voc, 12.0, places=9)
            self.assertAlmostEqual(rcp, 5e6, delta=1e-3)

    def test_weak_branch(self):
        print("load_line: a branch whose current ends at 5.5 V has Voc 5.5 V", flush=True)
        voc, rcp = model.load_line([(5.3, 1e-6), (5.5, 0.0)])
        self.assertAlmostEqual(voc, 5.5, places=9)
        self.assertAlmostEqual(rcp, 0.2e6, delta=1e-3)

    def test_no_resistance_fails(self):
        print("load_line: equal currents at both points fail", flush=True)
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
        print("mim_sizes: units of each stage of both branches, through the ladders", flush=True)
        text = LADDER.format(branch="a") + LADDER.format(branch="b") + CORE
        stages = model.mim_sizes(text, stages=2)
        self.assertEqual(len(stages[("a", 1)]), 2)
        self.assertEqual(len(stages[("b", 2)]), 1)
        self.assertEqual(stages[("a", 1)][0], (2.4, 2.4))

    def test_extraction_gives_the_same(self):
        print("mim_sizes: the flat extraction gives the units of the schematic", flush=True)
        schematic = model.mim_sizes(LADDER.format(branch="a") + LADDER.format(branch="b") + CORE, stages=2)
        extracted = model.mim_sizes(EXTRACTED, stages=2)
        self.assertEqual(extracted, schematic)

    def test_missing_stage_fails(self):
        print("mim_sizes: a stage without a capacitor fails", flush=True)
        text = LADDER.format(branch="a") + LADDER.format(branch="b").replace("XC2_0", "* XC2_0") + CORE
        with self.assertRaises(BenchError):
            model.mim_sizes(text, stages=2)

    def test_missing_cell_fails(self):
        print("mim_sizes: a netlist without ladder_b, or without a core, fails", flush=True)
        with self.assertRaises(BenchError):
            model.mim_sizes(LADDER.format(branch="a") + CORE, stages=2)
        with self.assertRaises(BenchError):
            model.mim_sizes(LADDER.format(branch="a") + LADDER.format(branch="b"), stages=2)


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

    IDEAL = {"a": 0.3e-12, "b": 0.6e-12}

    def test_known_parameters(self):
        print("fit_pump: Voc, RCP, alpha, VD and CCP of two known branches", flush=True)
        values, rise = self.results()
        loads = {"a": 1e-12 / 3, "b": 2e-12 / 3}
        ctot = {"a": 1e-12, "b": 2e-12}
        self.assertEqual(model.check_pump(values, self.RUNS), set())
        parameters = model.fit_pump(values, self.RUNS, 1.8, ctot, rise, loads, self.IDEAL)
        self.assertAlmostEqual(parameters["voc_a"], 11.0, places=6)
        self.assertAlmostEqual(parameters["rcp_b"] / 5.5e6, 1.0, places=6)
        self.assertAlmostEqual(parameters["alpha_a"], 0.8, places=6)
        self.assertAlmostEqual(parameters["alpha_b"], 0.85, places=6)
        self.assertAlmostEqual(parameters["vd_a"], (1.8 * 9.0 - 11.0) / 11, places=6)
        self.assertAlmostEqual(parameters["ccp_a"] / (6e-6 / 11e6 - loads["a"]), 1.0, places=6)
        self.assertAlmostEqual(parameters["ccp_b"] / (5e-6 / 5.5e6 - loads["b"]), 1.0, places=6)
        self.assertAlmostEqual(parameters["beta_a"], 1e-6 / (model.CLOCK_HZ * 1e-12 * 1.8), places=6)

    def test_open_branch(self):
        print("check_pump, fit_pump: a branch without output current is open, and the other is fitted", flush=True)
        values, rise = self.results()
        for index, (branch, points, supply) in enumerate(self.RUNS):
            if branch == "b":
                for point in range(len(points)):
                    values[f"iout{index}_{point}"] = -2.5e-12
                    values[f"early{index}_{point}"] = 1e-12
        rise["rise1"] = -1.0
        self.assertEqual(model.check_pump(values, self.RUNS), {"b"})
        parameters = model.fit_pump(values, self.RUNS, 1.8, {"a": 1e-12, "b": 2e-12}, rise,
                                    {"a": 1e-13, "b": 2e-13}, self.IDEAL)
        self.assertEqual(parameters["open_b"], 1)
        self.assertNotIn("rcp_b", parameters)
        self.assertAlmostEqual(parameters["rcp_a"] / 11e6, 1.0, places=6)
        self.assertNotIn("open_a", parameters)

    def test_current_at_one_point_is_not_open(self):
        print("check_pump: a branch with current at one load point only is not open", flush=True)
        values, rise = self.results()
        values["iout1_0"] = -2e-12
        values["early1_0"] = -2e-12
        self.assertEqual(model.check_pump(values, self.RUNS), set())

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

    def test_no_rise_takes_the_ideal_ccp(self):
        print("fit_pump: a branch whose rise never crossed 5.39 V takes the ideal ladder's CCP", flush=True)
        values, rise = self.results()
        rise["rise0"] = -1.0
        parameters = model.fit_pump(values, self.RUNS, 1.8, {"a": 1e-12, "b": 2e-12}, rise,
                                    {"a": 1e-13, "b": 2e-13}, self.IDEAL)
        self.assertEqual(parameters["ccp_a"], self.IDEAL["a"])
        self.assertNotEqual(parameters["ccp_b"], self.IDEAL["b"])


class CommonRise(unittest.TestCase):
    def test_known_answer_both_orders(self):
        print("common_rise: both timed to 90 % of the lower top, whichever is lower", flush=True)
        fast = [(0.0, 0.0), (1e-6, 0.0), (3e-6, 4.0), (10e-6, 4.0)]
        slow = [(0.0, 0.0), (0.2e-6, 0.0), (8.2e-6, 5.0), (20e-6, 5.0)]
        level, model_us, transistor_us = model.common_rise(fast, 1e-6, slow)
        self.assertAlmostEqual(level, 3.6, places=9)
        self.assertAlmostEqual(transistor_us, 1.8, places=6)
        self.assertAlmostEqual(model_us, 3.6 / 5.0 * 8.0, places=6)
        level, model_us, transistor_us = model.common_rise(
            [(t + 0.8e-6, v) for t, v in slow], 1e-6, [(t - 0.8e-6, v) for t, v in fast])
        self.assertAlmostEqual(level, 3.6, places=9)
        self.assertAlmostEqual(transistor_us, 3.6 / 5.0 * 8.0, places=6)
        self.assertAlmostEqual(model_us, 1.8, places=6)

    def test_garbled_trace_fails(self):
        print("read_trace: a garbled or empty waveform fails", flush=True)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder, "vout.txt")
            path.write_text("0 0\n1e-7 x\n")
            with self.assertRaises(BenchError):
                model.read_trace(path)
            path.write_text("")
            with self.assertRaises(BenchError):
                model.read_trace(path)
            with self.assertRaises(BenchError):
                model.read_trace(Path(folder, "none.txt"))


@unittest.skipIf(shutil.which("iverilog") is None or shutil.which("vvp") is None, "Icarus Verilog is needed")
class ModelRun(unittest.TestCase):
    BRANCHES = "alpha_a 1\nalpha_b 1\nvd_a 0.6\nvd_b 0.6\nrcp_a 10e6\nrcp_b 10e6\nccp_a 0\nccp_b 0\nrdiv 1e15\ncdiv 0\n"
    VOC = 1.8 + 10 * (1.8 - 0.6) - 0.6

    def rise(self, extra=""):
        with tempfile.TemporaryDirectory() as folder:
            directory = Path(folder)
            parameters = directory / "parameters.txt"
            parameters.write_text(self.BRANCHES + extra)
            return model.run_model(ROOT, directory, parameters, 1.8, 0)

    def test_single_pole_rise(self):
        print("run_model: one branch rises as Voc (1 - exp(-t/tau)) to within a cycle", flush=True)
        # both branches pump from EN, 5 Mohm together into the bench's 2 pF
        expected = 5e6 * 2e-12 * math.log(self.VOC / (self.VOC - model.SETTLED_V)) * 1e6 + 0.1
        self.assertAlmostEqual(self.rise(), expected, delta=0.1)

    def test_open_branch_halves_the_drive(self):
        print("run_model: with branch B open, branch A alone rises with its own 10 Mohm", flush=True)
        expected = 10e6 * 2e-12 * math.log(self.VOC / (self.VOC - model.SETTLED_V)) * 1e6 + 0.1
        self.assertAlmostEqual(self.rise("open_b 1\n"), expected, delta=0.1)

    def test_no_crossing(self):
        print("run_model: a model that never reaches 5.39 V gives no rise time and a trace", flush=True)
        with tempfile.TemporaryDirectory() as folder:
            directory = Path(folder)
            parameters = directory / "parameters.txt"
            parameters.write_text("open_a 1\nopen_b 1\nrdiv 1e15\ncdiv 0\n")
            self.assertIsNone(model.run_model(ROOT, directory, parameters, 1.8, 0))
            self.assertGreater(len(model.read_trace(directory / model.MODEL_TRACE)), 100)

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
