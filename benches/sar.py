#!/usr/bin/env python3
"""Trim logic around the model, with the divider's taps from the transistors"""

import os
import subprocess

from ngspice_run import BenchError, divider_supply_state, number, read_file, run_bench, run_ngspice, signoff_run

CODES = 32
FORCED_V = 5.5

# The run starts from zero (uic) with VOUT ramped, because an operating point
# of the res_xhigh_po string can land on a false solution that the transient
# keeps; then every code in turn, read at the end of its hold. The string
# settles with about 1 us, and the MSB step takes up to 1.9 us to come within
# 0.15 LSB (code step bench), so each code is held 2.5 us.
RAMP_END = 0.5e-6
FIRST_CODE_AT = 4e-6
CODE_HOLD = 2.5e-6
RUN_END = FIRST_CODE_AT + CODES * CODE_HOLD

# A code's tap must lie this close to one string node, in node spacings
MATCH_SHARE = 0.4


def code_sources():
    """One PWL source per code bit, stepping through the codes in order."""
    lines = []
    for bit in range(5):
        points = ["0 0"]
        level = 0
        for code in range(1, CODES):
            new = code >> bit & 1
            if new != level:
                at = FIRST_CODE_AT + code * CODE_HOLD
                points.append(f"{number(at)} {{vdd * {level}}} {number(at + 1e-9)} {{vdd * {new}}}")
                level = new
        lines.append(f"VCODE{bit} code_source{bit} 0 PWL({' '.join(points)})")
        lines.append(f"RCODE{bit} code_source{bit} code{bit} 1k")
    return "\n".join(lines)


def tree_deck(header, leaves):
    reads = "\n".join(
        f"meas tran tap{code} find v(tap) at={number(FIRST_CODE_AT + (code + 1) * CODE_HOLD - 10e-9)}\n"
        f"echo \"result tap{code} $&tap{code}\"" for code in range(CODES))
    nodes = "\n".join(
        f"meas tran node{index} find v(xdivider.t{index}) at={number(RUN_END - 10e-9)}\n"
        f"echo \"result node{index} $&node{index}\"" for index in range(CODES))
    return f"""Rodlin divider taps through the tree for the model
{header}
.include "{leaves}"

VSUPPLY vdd 0 {{vdd}}
VFORCE vout 0 PWL(0 0 {number(RAMP_END)} {FORCED_V:g})
XDIVIDER vout tap code0 code1 code2 code3 code4 vdd 0 divider
CTAP tap 0 10f
{divider_supply_state("xdivider", 0)}

* code bits through the driver's resistance
{code_sources()}

.control
set num_threads=1
save v(vout) v(tap) {' '.join(f'v(xdivider.t{index})' for index in range(CODES))}
tran 2n {number(RUN_END)} uic
meas tran vout_end find v(vout) at={number(RUN_END - 10e-9)}
let stop = time[length(time) - 1]
echo "result stop $&stop"
echo "result vout_end $&vout_end"
{reads}
{nodes}
.endc
.end
"""


def tap_ratios(results):
    """Ratio of each code's tap to VOUT, from the string node that the tree selects."""
    vout = results["vout_end"]
    if not 0.99 * FORCED_V < vout < 1.01 * FORCED_V:
        raise BenchError(f"the divider run ended at VOUT = {vout:.4g} V")
    nodes = [results[f"node{index}"] for index in range(CODES)]
    spacing = min(abs(upper - lower) for upper, lower in zip(nodes, nodes[1:]))
    if spacing <= 0:
        raise BenchError("two string nodes sit at the same voltage")
    ratios = []
    for code in range(CODES):
        tap = results[f"tap{code}"]
        distance, index = min((abs(tap - node), index) for index, node in enumerate(nodes))
        if distance > MATCH_SHARE * spacing:
            raise BenchError(f"the tap of code {code} ({tap:.5f} V) matches no string node")
        if index != code:
            print(f"code {code} selects string node t{index}", flush=True)
        ratios.append(nodes[index] / vout)
    return ratios


def main():
    run = signoff_run(("ngspice", "iverilog", "vvp"))
    print(f"{run.corner}: divider taps through the tree", flush=True)
    expected = ["vout_end"] + [f"tap{code}" for code in range(CODES)] + [f"node{index}" for index in range(CODES)]
    results = run_ngspice(tree_deck(read_file(run.header), run.leaves), "tree", run.directory, expected, RUN_END)
    ratios = tap_ratios(results)
    print(f"tap ratio {ratios[0]:.5f} at code 0 to {ratios[-1]:.5f} at code 31", flush=True)

    # Run the logic's tests, the trim bench around the model with these taps
    parameters = run.directory / "model_parameters.txt"
    parameters.write_text("".join(f"ratio_{code} {ratio:.9g}\n" for code, ratio in enumerate(ratios)))
    tests = subprocess.run(["bash", str(run.root / "tests" / "rtl" / "run.sh"), "--report",
                            "--parameters", str(parameters)],
                           env={**os.environ, "RTL_TEST_DIR": str(run.directory / "rtl")})
    if tests.returncode != 0:
        raise BenchError("the logic's tests could not run to their summaries")


if __name__ == "__main__":
    run_bench(main)
