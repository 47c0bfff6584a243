#!/usr/bin/env python3
"""Transistor trims beside the code 16 threshold"""

from accuracy import TRIM_TEMP, TRIM_VDD, compile_controller, hold_cycles, trim
from ngspice_run import models_only, run_bench, run_ngspice, signoff_run
from sar import CODES, RUN_END, tap_ratios, tree_deck

VREF = 1.2
CODE = 16

# Targets a quarter code below and above the threshold
OFFSET_SHARE = 0.25


def targets(ratios, code=CODE, share=OFFSET_SHARE):
    """Forced levels beside a code's threshold, and the codes a trim must find there."""
    threshold = VREF / ratios[code]
    step = VREF / ratios[code + 1] - threshold
    return [(threshold - share * step, code - 1), (threshold + share * step, code)]


def main():
    run = signoff_run(("ngspice", "iverilog"))
    if abs(run.temp - TRIM_TEMP) > 0.5 or abs(run.vdd - TRIM_VDD) > 1e-3:
        print(f"note: the trims run at {TRIM_TEMP:g} C and {TRIM_VDD:g} V, and so does the tap reading here")

    # Read the taps through the tree at the trim's temperature and supply
    header = f"{models_only(run.header)}\n.temp {TRIM_TEMP:g}\n.param vdd={TRIM_VDD:g}"
    expected = ["vout_end"] + [f"tap{code}" for code in range(CODES)] + [f"node{index}" for index in range(CODES)]
    ratios = tap_ratios(run_ngspice(tree_deck(header, run.leaves), "tree", run.directory, expected, RUN_END))

    # Trim beside the threshold
    vvp = compile_controller(run.root, run.directory)
    hold = hold_cycles(run.root / "rtl" / "rodlin_ctrl.sv")
    failures = 0
    for index, (level, wanted) in enumerate(targets(ratios)):
        print(f"{run.corner}: target {level:.4f} V, code {wanted} wanted", flush=True)
        code = trim(models_only(run.header), run.leaves, run.directory, vvp, hold, level, f"trim{index}")
        print(f"code_{'below' if index == 0 else 'above'} = {code}")
        failures += code != wanted
    print(f"threshold_v = {VREF / ratios[CODE]:.5f}")
    print(f"failures = {failures}")


if __name__ == "__main__":
    run_bench(main)
