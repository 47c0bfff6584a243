#!/usr/bin/env python3
"""Start-up through the tub junctions, on the schematic core"""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from ngspice_run import BenchError, expand, fatal_lines, read_file, run_bench, signoff_run  # noqa: E402
from twin import KIT_TUB, TUB, subcircuit_text, subcircuits, tub_model, with_tubs  # noqa: E402

LADDERS = {"a": "ladder_a", "b": "ladder_b"}
STAGES = 10
FIGURES = ("rise_us", "final_error_pct", "energy_nj", "node_min_v", "tub_peak_ua")


def split_leaves(text, tub):
    """The run's leaves with every kit tub diode of the ladders replaced by the split one."""
    cells = subcircuits(text)
    for ladder in LADDERS.values():
        if ladder not in cells:
            raise BenchError(f"the run's cells hold no {ladder}: run with --schematic -D wired=_wired")
        if sum(KIT_TUB in line for line in cells[ladder][1]) != STAGES + 1:
            raise BenchError(f"{ladder} has no {STAGES + 1} tub diodes: run with --schematic -D wired=_wired")
    ladders = [subcircuit_text(name, cells[name][0], with_tubs(cells[name][1])) for name in LADDERS.values()]
    others = [subcircuit_text(name, *cells[name]) for name in cells if name not in LADDERS.values()]
    return "\n".join([tub] + ladders + others) + "\n"


def control(deck_text):
    """The start-up deck's control section, with the tubs' conduction currents saved and their peak echoed."""
    match = re.search(r"^\.control\s*$(.*?)^\.endc\s*$", deck_text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if match is None:
        raise BenchError("the start-up deck has no control section")
    body = match.group(1)
    tubs = [f"@d.xdut.xcore.x{ladder.replace('_', '')}.xd{k}.dcurrent[id]"
            for ladder in LADDERS.values() for k in range(STAGES + 1)]
    saves = "\n".join(f"save {probe}" for probe in tubs)
    first_run = body.index("stop when")
    lines = ["* largest conduction current of any tub's deep n-well junction", f"let tub_peak = vecmax({tubs[0]})"]
    for probe in tubs[1:]:
        lines += [f"let peak = vecmax({probe})", "if peak > tub_peak", "  let tub_peak = peak", "end"]
    peak = "\n".join(lines + ["let tub_peak_ua = tub_peak * 1e6", 'echo "tub_peak_ua = $&tub_peak_ua"'])
    write = body.index("* Write VOUT and EN")
    return ".control\n" + body[:first_run] + saves + "\n\n" + body[first_run:write] + peak + "\n\n" \
        + body[write:] + ".endc"


def main():
    run = signoff_run(("ngspice",))
    root, directory = run.root, run.directory

    tub = tub_model(run.header)
    leaves = directory / "split_cells.spice"
    leaves.write_text(split_leaves(expand(run.leaves, root, set()), tub))
    deck_text = read_file(root / "benches" / "startup.sp")
    macro = expand(root / "cells" / "rodlin.spice", root, set())
    stimulus = expand(root / "benches" / "startup_stimulus.inc", root, set())
    deck = directory / "startup_tubs.sp"
    deck.write_text("\n".join([f"Rodlin start-up, split tub diodes, {run.corner}", f'.include "{run.header}"',
                               f'.include "{leaves}"', macro, stimulus, control(deck_text), ".end", ""]))

    log = directory / "startup_tubs.log"
    print(f"{run.corner}: start-up with split tub diodes, log in {log}", flush=True)
    with open(log, "w") as output:
        status = subprocess.run(["ngspice", "-b", str(deck)], cwd=directory, stdout=output,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    errors = fatal_lines(text)
    if status != 0 or errors:
        raise BenchError(f"ngspice exited with status {status}: {errors[0] if errors else 'no error line'}")
    found = {}
    for name in FIGURES:
        match = re.search(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
        if match:
            found[name] = match.group(1)
    for name in ("node_min_v", "tub_peak_ua", "final_error_pct"):
        if name not in found:
            raise BenchError(f"the start-up gave no {name}")
    for name, value in found.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    run_bench(main)
