#!/usr/bin/env python3
"""Regulation window's steps and settling check"""

import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
STEPS = ROOT / "benches" / "window_steps.inc"
CYCLE = 100e-9
CYCLES = 80


def deck(changes, strengths, ramp=0.0):
    """VOUT moving by changes[k] in cycle k plus ramp a cycle, with the enables of strengths[k]."""
    vout, ea, eb = [(0.0, 5.4)], [], []
    level = 5.4
    for cycle in range(CYCLES):
        start = cycle * CYCLE
        vout.append((start + 20e-9, level))
        level += changes[cycle % len(changes)] + ramp
        vout.append((start + 80e-9, level))
        strength = strengths[cycle % len(strengths)]
        for points, bit in ((ea, 1), (eb, 2)):
            high = 1.8 if strength & bit else 0.0
            points += [(start + 1e-9, high), (start + CYCLE, high)]

    def pwl(points):
        return " ".join(f"{time:.4e} {value:.6f}" for time, value in points)

    return f"""window steps test
.subckt enables
vea ea 0 pwl({pwl(ea)})
veb eb 0 pwl({pwl(eb)})
.ends
xdut enables
vout vout 0 pwl({pwl(vout)})
.control
tran 5n 8u
let window_start = 2u
let window_end = 8u
.include {STEPS}
echo "result drift $&drift_mv"
echo "result step_max $&step_max_mv"
.endc
.end
"""


def run(text):
    """Exit status and the figures that the window printed."""
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "window.sp"
        path.write_text(text)
        done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.MULTILINE)}
    figures.update({name: float(value) for name, value in
                    re.findall(r"^result (\w+) (\S+)$", done.stdout, re.MULTILINE)})
    return done.returncode, figures


class WindowSteps(unittest.TestCase):
    # skip, A, skip, A, B, skip, skip, skip: no net change over eight cycles
    STRENGTHS = [1, 0, 1, 0, 2, 0, 0, 0]

    def test_known_steps(self):
        print("window_steps: droop and gross steps of a known pattern", flush=True)
        status, figures = run(deck([0.02, -0.02, 0.02, -0.02, 0.06, -0.02, -0.02, -0.02], self.STRENGTHS))
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["droop_mv"], 20.0, delta=0.1)
        self.assertAlmostEqual(figures["step_a_mv"], 40.0, delta=0.1)
        self.assertAlmostEqual(figures["step_b_mv"], 80.0, delta=0.1)
        self.assertEqual(figures["cycles_skipped"] + figures["cycles_a"] + figures["cycles_b"], 59)
        self.assertEqual(figures["cycles_ab"], 0)
        self.assertAlmostEqual(figures["step_max"], 80.0, delta=0.1)

    def test_largest_step_in_either_order(self):
        print("window_steps: the largest step, whichever branch takes it", flush=True)
        status, figures = run(deck([0.06, -0.02, -0.02, -0.02, 0.02, -0.02], [1, 0, 0, 0, 2, 0]))
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["step_a_mv"], 80.0, delta=0.1)
        self.assertAlmostEqual(figures["step_b_mv"], 40.0, delta=0.1)
        self.assertAlmostEqual(figures["step_max"], 80.0, delta=0.1)

    def test_drifting_window_fails(self):
        print("window_steps: a window that still drifts fails", flush=True)
        status, figures = run(deck([0.02, -0.02, 0.02, -0.02, 0.06, -0.02, -0.02, -0.02], self.STRENGTHS,
                                   ramp=0.004))
        self.assertNotEqual(status, 0)
        self.assertGreater(figures["window_drift_mv"], 100)

    def test_no_skipped_cycle_fails(self):
        print("window_steps: a window without a skipped cycle fails", flush=True)
        status, _ = run(deck([0.01, -0.01], [1, 2]))
        self.assertNotEqual(status, 0)

    def test_missing_enables_fail(self):
        print("window_steps: a deck without the enables fails", flush=True)
        status, figures = run(deck([0.02, -0.02], [1, 0]).replace("xdut enables\n", ""))
        self.assertNotEqual(status, 0)
        self.assertNotIn("step_max", figures)


if __name__ == "__main__":
    result = unittest.main(exit=False, verbosity=0).result
    failed = len(result.failures) + len(result.errors)
    print(f"{result.testsRun - failed} passed, {failed} failed")
    sys.exit(1 if failed or result.testsRun == 0 else 0)
