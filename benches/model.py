#!/usr/bin/env python3
"""Rodlin model against the transistors"""

import argparse
import math
import re
import subprocess
from pathlib import Path

from precharge import NODE_PARASITIC_FF, read_table, terms
from ngspice_run import (BenchError, NgspiceRun, divider_supply_state, expand, flat_devices, models_only, number,
                         run_bench, run_ngspice, signoff_run)

STAGES = 10
CLOCK_HZ = 10e6
BRANCHES = ("a", "b")

# Pump load points near the regulated output, and the supply step for alpha
LOAD_POINTS = (5.3, 5.5)
ALPHA_POINT = 5.4
SUPPLY_STEP = 0.1
FIT_END = 5e-6
FIT_WINDOW = 1e-6
SETTLED_SHARE = 0.03

# A branch below this output current at every load point pumps nothing: the model takes it as open
OPEN_CURRENT = 1e-9

# Each branch rises alone from power-up into its CTOT share of this load, for CCP
RISE_LOAD = 1e-12

# Divider run from zero (uic) with VOUT ramped, so the string never starts from a false operating point.
# The string settles with about 1 us, so the taps are read 5.5 us after the ramp.
RAMP_END = 0.5e-6
RAMP_TOP = 5.5
DIVIDER_END = 6e-6

# Model regulation of the long sweeps
SWEEP_CYCLES = 1020

# Start-up crossing, 2 % below the 5.5 V target, and the run's limit
SETTLED_V = 5.39
STARTUP_LIMIT = 21.2e-6

# The model's output once a cycle, and its EN edge
MODEL_TRACE = "model_vout.txt"
MODEL_ENABLE = 200e-9


def header_at(header_path, vdd, temp):
    return f"{models_only(header_path)}\n.temp {temp:g}\n.param vdd={vdd:g}"


def mim_sizes(leaves_text, stages=STAGES):
    """W and L of every pumping capacitor, by branch and stage, from the core's bottom plates BA1, BB1 and so on.

    The core is read through its hierarchy, so the schematic and the flat extraction give the same plates."""
    found = {}
    for name, nodes, model, line in flat_devices(leaves_text, "core"):
        if "cap_mim_m3_1" not in model:
            continue
        width = re.search(r"\bW=([\d.eE+-]+)", line, re.IGNORECASE)
        length = re.search(r"\bL=([\d.eE+-]+)", line, re.IGNORECASE)
        plate = re.fullmatch(r"b([ab])(\d+)", nodes[1]) if len(nodes) == 2 else None
        if width is None or length is None or plate is None:
            raise BenchError(f"core: cannot read capacitor {name}")
        size = (float(width.group(1)), float(length.group(1)))
        found.setdefault((plate.group(1), int(plate.group(2))), []).append(size)
    for branch in BRANCHES:
        missing = [stage for stage in range(1, stages + 1) if (branch, stage) not in found]
        if missing:
            raise BenchError(f"core: no capacitor on stage {missing[0]} of branch {branch}")
    return found


def slope(capacitances):
    """Slope a of the linear distribution C_k = CTOT/N [1 + a (2k - N - 1)/(N - 1)], least squares."""
    count = len(capacitances)
    mean = sum(capacitances) / count
    positions = [(2 * k - count - 1) / (count - 1) for k in range(1, count + 1)]
    return sum(x * (c / mean - 1) for x, c in zip(positions, capacitances)) / sum(x * x for x in positions)


def self_capacitance(ctot, a, stages=STAGES):
    """CCP of a linearly distributed pump, from its CTOT and slope."""
    n = stages
    if n % 2 == 0:
        shape = (4 * n * n + 3 * n + 2) / (12 * n * (n + 1))
    else:
        shape = (4 * n * n - n - 3) / (12 * n * (n + 1))
    return ctot * shape * (1 + a * (7 * n * n - n + 2) * (n + 1) / ((4 * n * n + 3 * n + 2) * (2 * n - 1)))


def load_line(points):
    """Open-circuit output and output resistance from two (VOUT, IOUT) points."""
    (v1, i1), (v2, i2) = points
    if i1 == i2:
        raise BenchError(f"load points {points} give no output resistance")
    resistance = (v2 - v1) / (i1 - i2)
    if resistance <= 0:
        raise BenchError(f"load points {points} give a negative output resistance")
    return v1 + resistance * i1, resistance


def divider_deck(header, leaves, sizes):
    units = "\n".join(f"XUNIT{index} unit{index} 0 sky130_fd_pr__cap_mim_m3_1 W={width:g} L={length:g} MF=1 m=1\n"
                      f"VUNIT{index} unit_ramp unit{index} 0"
                      for index, (width, length) in enumerate(sizes))
    taps = "\n".join(f"meas tran tap{index} find v(xdivider.t{index}) at={number(DIVIDER_END)}\n"
                     f"echo \"result tap{index} $&tap{index}\"" for index in range(32))
    middle = RAMP_END / 2
    unit_meas = "\n".join(f"meas tran unit{index} avg i(vunit{index}) from={number(0.2 * RAMP_END)} "
                          f"to={number(0.8 * RAMP_END)}\necho \"result unit{index} $&unit{index}\""
                          for index in range(len(sizes)))
    return f"""Rodlin divider and MIM unit for the model
{header}
.include "{leaves}"

VSUPPLY vdd 0 {{vdd}}
VFORCE vout 0 PWL(0 0 {number(RAMP_END)} {RAMP_TOP:g})
XDIVIDER vout tap 0 0 0 0 0 vdd 0 divider
CTAP tap 0 10f
{divider_supply_state("xdivider", 0)}

* one of each pumping capacitor size on the same ramp
VRAMP unit_ramp 0 PWL(0 0 {number(RAMP_END)} {RAMP_TOP:g})
{units}

.control
set num_threads=1
tran 1n {number(DIVIDER_END)} uic
meas tran vout_end find v(vout) at={number(DIVIDER_END)}
meas tran current_end find i(vforce) at={number(DIVIDER_END)}
meas tran vout_middle find v(vout) at={number(middle)}
meas tran current_middle find i(vforce) at={number(middle)}
let stop = time[length(time) - 1]
echo "result stop $&stop"
echo "result vout_end $&vout_end"
echo "result current_end $&current_end"
echo "result vout_middle $&vout_middle"
echo "result current_middle $&current_middle"
{taps}
{unit_meas}
.endc
.end
"""


def pump_stimulus():
    return """
* clock and the gate's enables from the bench
VSUPPLY vdd 0 {supply}
VCLOCK clock_source 0 PULSE(0 {supply} 0 1n 1n 49n 100n)
RCLOCK clock_source clk 50
VENABLEA enable_a_source 0 {supply * on_a}
RENABLEA enable_a_source enable_a 1k
CENABLEA enable_a 0 5f
VENABLEB enable_b_source 0 {supply * on_b}
RENABLEB enable_b_source enable_b 1k
CENABLEB enable_b 0 5f

XCLOCKGEN clk enable_a enable_b phi1a phi2a phi1b phi2b vdd 0 clockgen
XCORE vdd 0 phi1a phi2a phi1b phi2b pump_out core
VMETER pump_out vout 0

* enable latches off at power-up
.nodeset v(xclockgen.enable_a_b)={supply} v(xclockgen.enable_b_b)={supply}

* Truncation-error tolerance of the macro benches: with ngspice's default the
* enable latches lose a pumping cycle now and then.
.option trtol=2
"""


def rise_deck(header, leaves, vdd, loads):
    runs = []
    for index, branch in enumerate(BRANCHES):
        runs.append(f"""alterparam on_a = {int(branch == 'a')}
alterparam on_b = {int(branch == 'b')}
alterparam load = {loads[branch]:.6g}
reset
stop when v(vout) > {SETTLED_V:g}
tran 2n {number(STARTUP_LIMIT)}
let stop = time[length(time) - 1]
let start = v(vout)[0]
meas tran rise when v(vout)={SETTLED_V:g} rise=1
echo "result stop $&stop"
echo "result start{index} $&start"
echo "result rise{index} $&rise"
delete all
destroy all""")
    control = "\n\n".join(runs)
    return f"""Rodlin pump branches rising from power-up for the model
{header}
.include "{leaves}"
.param on_a=1 on_b=0 supply={vdd:g} load=1p
{pump_stimulus()}
CRISE vout 0 {{load}}

.control
set num_threads=1
save v(vout)

{control}
.endc
.end
"""


def pump_deck(header, leaves, vdd):
    table = read_table()
    loaded = "\n".join(
        f"+ v(xcore.n{branch}{k})={{{p:.4f}*supply{c:+.4f}+{share:.4f}*low}}"
        for branch in BRANCHES
        for k, (p, c, share) in enumerate(terms(table[branch], NODE_PARASITIC_FF[branch]), 1))

    # each branch at both load points, with a step between them for CCP, then at the lower supply
    runs = [(branch, LOAD_POINTS, vdd) for branch in BRANCHES]
    runs += [(branch, (ALPHA_POINT,), vdd - SUPPLY_STEP) for branch in BRANCHES]
    loops = []
    for index, (branch, points, supply) in enumerate(runs):
        end = FIT_END * len(points)
        lines = [f"alterparam on_a = {int(branch == 'a')}",
                 f"alterparam on_b = {int(branch == 'b')}",
                 f"alterparam low = {points[0]:g}",
                 f"alterparam high = {points[-1]:g}",
                 f"alterparam supply = {supply:g}",
                 "reset",
                 f"tran 2n {number(end)}",
                 "let stop = time[length(time) - 1]",
                 f'echo "result stop{index} $&stop"',
                 'echo "result stop $&stop"']
        for point in range(len(points)):
            finish = FIT_END * (point + 1)
            lines += [
                f"meas tran late avg i(vmeter) from={number(finish - FIT_WINDOW)} to={number(finish)}",
                f"meas tran early avg i(vmeter) from={number(finish - 2 * FIT_WINDOW)} to={number(finish - FIT_WINDOW)}",
                f"meas tran idd avg i(vsupply) from={number(finish - FIT_WINDOW)} to={number(finish)}",
                f"meas tran vout_mean avg v(vout) from={number(finish - FIT_WINDOW)} to={number(finish)}",
                f'echo "result iout{index}_{point} $&late"',
                f'echo "result early{index}_{point} $&early"',
                f'echo "result idd{index}_{point} $&idd"',
                f'echo "result vout{index}_{point} $&vout_mean"']
        lines.append("destroy all")
        loops.append("\n".join(lines))
    control = "\n\n".join(loops)
    deck = f"""Rodlin pump branches at load points for the model
{header}
.include "{leaves}"
.param on_a=1 on_b=0 low={LOAD_POINTS[0]:g} high={LOAD_POINTS[-1]:g} supply={vdd:g}
{pump_stimulus()}

* VOUT forced through the tester's lead, stepped from the low to the high load point
VLOAD vload_source 0 PWL(0 {{low}} {number(FIT_END)} {{low}} {number(FIT_END + 10e-9)} {{high}})
RLOAD vload_source vout 1k
CLOAD vout 0 2p

* pump nodes at their loaded levels from the unit table
.ic v(vout)={{low}} v(pump_out)={{low}}
{loaded}

.control
set num_threads=1
save i(vmeter) i(vsupply) v(vout)

{control}
.endc
.end
"""
    return deck, runs


def startup_deck(header, leaves, macro, stimulus):
    return f"""Rodlin start-up on transistors for the model comparison
{header}
.include "{leaves}"
{macro}
{stimulus}

.control
set num_threads=1
save v(vout) v(en) v(cmp)

* CMP may start high from the operating point, so the stops are set after
* the first decisions
stop when time > 0.3u
tran 5n {number(STARTUP_LIMIT + 0.2e-6)}
delete all
stop when v(vout) > {SETTLED_V:g}
stop when v(cmp) > 0.8
stop when time > {number(STARTUP_LIMIT)}
resume
let stop = time[length(time) - 1]
let crossed = v(vout)[length(time) - 1] gt {SETTLED_V:g}
meas tran t_enable when v(en)=0.9 rise=1
meas tran vout_enable find v(vout) at=t_enable
echo "result stop $&stop"
echo "result crossed $&crossed"
echo "result t_enable $&t_enable"
echo "result vout_enable $&vout_enable"
set wr_singlescale
wrdata startup_vout.txt v(vout)
if crossed
  meas tran t_settled when v(vout)={SETTLED_V:g} rise=1
  let rise_us = (t_settled - t_enable) * 1e6
  echo "result rise_us $&rise_us"
end
.endc
.end
"""


def open_branches(results, runs):
    """Branches whose output current stays below OPEN_CURRENT at every load point of every run."""
    currents = {branch: [] for branch in BRANCHES}
    for index, (branch, points, supply) in enumerate(runs):
        currents[branch] += [results[f"iout{index}_{point}"] for point in range(len(points))]
    return {branch for branch, values in currents.items() if all(abs(value) < OPEN_CURRENT for value in values)}


def check_pump(results, runs):
    """Refuse a pump run that ended early, or a branch that pumps whose output current is still moving."""
    opened = open_branches(results, runs)
    for index, (branch, points, supply) in enumerate(runs):
        if results[f"stop{index}"] < FIT_END * len(points) * (1 - 1e-6):
            raise BenchError(f"pump run {index} stopped at {results[f'stop{index}']:.4g} s")
        if branch in opened:
            continue
        for point in range(len(points)):
            late, early = results[f"iout{index}_{point}"], results[f"early{index}_{point}"]
            if abs(late - early) > SETTLED_SHARE * max(abs(late), OPEN_CURRENT):
                raise BenchError(f"branch {branch}, run {index}: output current {late:.4g} A not settled "
                                 f"(earlier {early:.4g} A)")
    return opened


def fit_pump(results, runs, vdd, ctot, rise, loads, ideal_ccp):
    """Model parameters of each branch from the pump runs; an open branch gets open_BRANCH 1 alone."""
    parameters = {}
    for branch in sorted(open_branches(results, runs)):
        print(f"branch {branch}: open, under {OPEN_CURRENT:g} A of output current at every load point", flush=True)
        parameters[f"open_{branch}"] = 1
    for branch in BRANCHES:
        if f"open_{branch}" in parameters:
            continue
        main = next(index for index, run in enumerate(runs) if run[0] == branch and len(run[1]) == 2)
        low = next(index for index, run in enumerate(runs) if run[0] == branch and len(run[1]) == 1)
        points = [(results[f"vout{main}_{point}"], results[f"iout{main}_{point}"]) for point in range(2)]
        voc, rcp = load_line(points)
        voc_low = results[f"vout{low}_0"] + rcp * results[f"iout{low}_0"]
        alpha = ((voc - voc_low) / SUPPLY_STEP - 1) / STAGES
        vd = (vdd * (1 + STAGES * alpha) - voc) / (STAGES + 1)

        # Self-capacitance from the branch's own rise into its load, on the time constant RCP (CCP + load).
        # A branch that cannot reach the crossing alone keeps the ideal ladder's CCP.
        index = BRANCHES.index(branch)
        start, crossing = rise[f"start{index}"], rise[f"rise{index}"]
        if voc > SETTLED_V and crossing > 0:
            tau = crossing / math.log((voc - start) / (voc - SETTLED_V))
            ccp = tau / rcp - loads[branch]
        else:
            ccp = ideal_ccp[branch]
            print(f"branch {branch}: Voc {voc:.3f} V gives no rise to {SETTLED_V:g} V alone, so CCP is the ideal "
                  f"ladder's", flush=True)
        if ccp <= 0:
            raise BenchError(f"branch {branch}: the rise gives no self-capacitance")

        # supply charge beyond the N + 1 that each output charge takes
        supply_currents = [-results[f"idd{main}_{point}"] for point in range(2)]
        spare = [current - (STAGES + 1) * iout for current, (v, iout) in zip(supply_currents, points)]
        beta = sum(spare) / len(spare) / (CLOCK_HZ * ctot[branch] * vdd)
        print(f"branch {branch}: Voc {voc:.4f} V, RCP {rcp / 1e6:.4f} Mohm, CCP {ccp * 1e12:.4f} pF, "
              f"Voc at {vdd - SUPPLY_STEP:g} V {voc_low:.4f} V", flush=True)
        parameters.update({f"alpha_{branch}": alpha, f"vd_{branch}": vd, f"rcp_{branch}": rcp,
                           f"ccp_{branch}": ccp, f"beta_{branch}": beta, f"voc_{branch}": voc})
    return parameters


def fit_divider(results, sizes, stages):
    """Divider resistance, input capacitance and tap ratios; capacitance of each MIM size."""
    vout, current = results["vout_end"], -results["current_end"]
    if not 0.99 * RAMP_TOP < vout < 1.01 * RAMP_TOP or current <= 0:
        raise BenchError(f"divider run ended at {vout:.4g} V and {current:.4g} A")
    rdiv = vout / current
    slope_v = RAMP_TOP / RAMP_END
    cdiv = (-results["current_middle"] - results["vout_middle"] / rdiv) / slope_v
    ratios = [results[f"tap{index}"] / vout for index in range(32)]
    if any(later >= earlier for earlier, later in zip(ratios, ratios[1:])):
        print("divider: the tap ratios do not fall from code 0 to code 31", flush=True)
    unit = {size: results[f"unit{index}"] / slope_v for index, size in enumerate(sizes)}
    if any(value <= 0 for value in unit.values()):
        raise BenchError("a MIM capacitance came out negative")
    ctot = {}
    ideal_ccp = {}
    for branch in BRANCHES:
        capacitances = [sum(unit[size] for size in stages[(branch, k)]) for k in range(1, STAGES + 1)]
        ctot[branch] = sum(capacitances)
        a = slope(capacitances)
        ideal_ccp[branch] = self_capacitance(ctot[branch], a)
        print(f"branch {branch}: CTOT {ctot[branch] * 1e12:.4f} pF, slope {a:.4f}, CCP of the ideal ladder "
              f"{ideal_ccp[branch] * 1e12:.4f} pF", flush=True)
    print(f"divider: {rdiv / 1e6:.3f} Mohm, {cdiv * 1e15:.1f} fF, tap ratio {ratios[0]:.5f} to {ratios[31]:.5f}",
          flush=True)
    return rdiv, cdiv, ratios, ctot, ideal_ccp


def run_model(root, directory, parameter_file, vdd, cycles):
    vvp = directory / "model_startup.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(vvp), "-s", "model_startup",
                               str(root / "model" / "rodlin.sv"), str(root / "benches" / "model_startup.sv")],
                              capture_output=True, text=True)
    if compiled.returncode != 0 or compiled.stderr.strip():
        raise BenchError(f"the model does not compile cleanly: {compiled.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(vvp), f"+parameters={parameter_file}", f"+vdd={vdd:g}",
                          f"+cycles={cycles}", f"+trace={MODEL_TRACE}"],
                         capture_output=True, text=True, cwd=directory)
    (directory / "model_startup.log").write_text(run.stdout + run.stderr)
    print(run.stdout, end="", flush=True)
    match = re.search(r"^model_rise_us = (\S+)$", run.stdout, re.MULTILINE)
    if run.returncode == 0 and match is None and "no crossing" in run.stdout:
        return None
    if run.returncode != 0 or match is None:
        raise BenchError("the model gave no rise time")
    return float(match.group(1))


def read_trace(path):
    """(time, VOUT) pairs of a waveform written by ngspice's wrdata or by the model."""
    trace = []
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}")
    for line in lines:
        words = line.split()
        try:
            trace.append((float(words[0]), float(words[1])))
        except (IndexError, ValueError):
            raise BenchError(f"{path}: unreadable line {line!r}")
    if len(trace) < 2:
        raise BenchError(f"{path} holds no waveform")
    return trace


def time_to(trace, level):
    """First time at which a trace reaches level, interpolated between its points."""
    for (t1, v1), (t2, v2) in zip(trace, trace[1:]):
        if v1 < level <= v2:
            return t1 + (t2 - t1) * (level - v1) / (v2 - v1)
    raise BenchError(f"the waveform never reaches {level:.4g} V")


def common_rise(transistor_trace, transistor_enable, model_trace):
    """Rise times of both to 90 % of the lower of their highest outputs, where either never crosses 5.39 V."""
    level = 0.9 * min(max(v for t, v in transistor_trace), max(v for t, v in model_trace))
    transistor = time_to(transistor_trace, level) - transistor_enable
    model_time = time_to(model_trace, level) - MODEL_ENABLE
    return level, model_time * 1e6, transistor * 1e6


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sweep", action="store_true",
                        help=f"regulate {SWEEP_CYCLES} cycles in the model and leave out the transistor start-up")
    arguments = parser.parse_args()

    run = signoff_run(("ngspice", "iverilog", "vvp"))
    root, directory, header_path, leaves = run.root, run.directory, run.header, run.leaves
    vdd, temp, corner = run.vdd, run.temp, run.corner

    # Read the netlists; the core, schematic or extracted, is one of the leaves
    leaves_text = expand(leaves, root, set())
    stages = mim_sizes(leaves_text)
    sizes = sorted({size for sizes in stages.values() for size in sizes})
    macro = expand(root / "cells" / "rodlin.spice", root, set())
    stimulus = expand(root / "benches" / "startup_stimulus.inc", root, set())
    header = header_at(header_path, vdd, temp)

    # Transistor start-up beside the block runs, since it needs none of their results
    transistors = None
    if not arguments.sweep:
        print(f"{corner}: transistor start-up", flush=True)
        transistors = NgspiceRun(startup_deck(header, leaves, macro, stimulus), "startup", directory)
    try:
        # Divider and capacitors
        print(f"{corner}: divider and MIM run", flush=True)
        expected = ["vout_end", "current_end", "vout_middle", "current_middle"]
        expected += [f"tap{index}" for index in range(32)] + [f"unit{index}" for index in range(len(sizes))]
        divider = run_ngspice(divider_deck(header, leaves, sizes), "divider", directory, expected, DIVIDER_END)
        rdiv, cdiv, ratios, ctot, ideal_ccp = fit_divider(divider, sizes, stages)

        # Pump branches at their load points
        print(f"{corner}: pump runs", flush=True)
        deck, runs = pump_deck(header, leaves, vdd)
        expected = [f"{name}{index}_{point}" for index, run in enumerate(runs) for point in range(len(run[1]))
                    for name in ("iout", "early", "idd", "vout")]
        pump = run_ngspice(deck, "pump", directory, expected, FIT_END)
        check_pump(pump, runs)
        loads = {branch: RISE_LOAD * ctot[branch] / sum(ctot.values()) for branch in BRANCHES}
        expected = [f"{name}{index}" for index in range(len(BRANCHES)) for name in ("start", "rise")]
        rise = run_ngspice(rise_deck(header, leaves, vdd, loads), "rise", directory, expected, 0)
        parameters = fit_pump(pump, runs, vdd, ctot, rise, loads, ideal_ccp)

        # Write the model's parameters
        parameters.update({"rdiv": rdiv, "cdiv": cdiv, "clock_hz": CLOCK_HZ})
        for branch in BRANCHES:
            parameters[f"ctot_{branch}"] = ctot[branch]
        parameters.update({f"ratio_{index}": ratio for index, ratio in enumerate(ratios)})
        parameter_file = directory / "model_parameters.txt"
        parameter_file.write_text("".join(f"{name} {value:.9g}\n" for name, value in parameters.items()
                                          if not name.startswith("voc")))

        # Model start-up
        print(f"{corner}: model start-up", flush=True)
        model_rise = run_model(root, directory, parameter_file, vdd, SWEEP_CYCLES if arguments.sweep else 0)
        if arguments.sweep:
            if model_rise is None:
                raise BenchError(f"the model did not reach {SETTLED_V:g} V, so it has no regulation to sweep")
            return

        # Transistor start-up, stopped at the crossing
        print(f"{corner}: waiting for the transistor start-up", flush=True)
        startup = transistors.results(["crossed", "t_enable", "vout_enable"], 0.3e-6)
        transistor_crossed = startup["crossed"] > 0.5 and "rise_us" in startup

        for branch in BRANCHES:
            if parameters.get(f"open_{branch}"):
                continue
            for name in ("alpha", "vd", "rcp", "ccp", "beta"):
                value = parameters[f"{name}_{branch}"]
                print(f"{name}_{branch} = {value:.6g}")
        print(f"vout_enable_v = {startup['vout_enable']:.4f}")
        if transistor_crossed and model_rise is not None:
            print(f"model_rise_us = {model_rise:.4f}")
            print(f"transistor_rise_us = {startup['rise_us']:.4f}")
            print(f"rise_error_pct = {100 * (model_rise / startup['rise_us'] - 1):.3f}")
            return

        # Where either never crosses, both are timed to a level that both reach
        print(f"the {'model' if model_rise is None else 'transistor start-up'} did not reach {SETTLED_V:g} V, "
              f"so both are timed to 90 % of the lower of their highest outputs", flush=True)
        level, model_time, transistor_time = common_rise(read_trace(directory / "startup_vout.txt"),
                                                         startup["t_enable"], read_trace(directory / MODEL_TRACE))
        print(f"rise_level_v = {level:.4f}")
        print(f"model_rise_us = {model_time:.4f}")
        print(f"transistor_rise_us = {transistor_time:.4f}")
        print(f"rise_error_pct = {100 * (model_time / transistor_time - 1):.3f}")
    finally:
        if transistors is not None:
            transistors.end()


if __name__ == "__main__":
    run_bench(main)
