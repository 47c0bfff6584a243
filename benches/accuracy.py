#!/usr/bin/env python3
"""Trimmed accuracy of Rodlin"""

import argparse
import re
import subprocess

from ngspice_run import (BenchError, divider_supply_state, expand, flat_devices, instances_of, models_only, number,
                         read_file, run_bench, run_ngspice, signoff_run, subcircuit_body)

TARGET_V = 5.5
TRIM_TEMP = 27.0
TRIM_VDD = 1.8
FUSE_CODE = 16

# Trim timeline: only the blocks that act in trim mode, with VOUT ramped up
# by the tester from zero
FORCE_RAMP = 0.5e-6
START_AT = 1.0e-6

# Regulation timeline, from a ladder precharged near its regulated state:
# 2 us to settle, a 4 us window (40 cycles, four or more loop periods at every
# corner in the regulation bench) for the mean, then a short trim-mode tail
# for the output device's gate voltage
WINDOW_FROM = 2e-6
WINDOW_TO = 6e-6
TAIL_MODE_AT = WINDOW_TO
TAIL_FORCE_AT = WINDOW_TO + 0.1e-6
REGULATION_END = WINDOW_TO + 0.6e-6

# Precharge and simulation state of the regulation deck, shared with the
# regulation and start-up benches
STATE_FILES = ("benches/precharge.inc", "benches/macro_state.inc")


def output_gates(leaves, macro):
    """Gate node of each output device, the transfer device that drives VOUT in each ladder branch.

    The core is read through its hierarchy, so its schematic and its flat extraction give the same
    nets, those that the core names."""
    text = leaves + "\n" + macro
    rodlin = subcircuit_body(macro, "rodlin")
    cores = instances_of(rodlin, "core")
    if len(cores) != 1:
        raise BenchError(f"subcircuit rodlin holds {len(cores)} instances of core")
    gates = set()
    for name, nodes, model, line in flat_devices(text, "core"):
        if "nfet_g5v0d10v5" not in model or len(nodes) != 4:
            continue
        drain, gate, source, body = nodes
        if "vout" in (drain, source) and gate != "vout":
            gates.add(gate)
    if not gates:
        raise BenchError("no output device found in subcircuit core")
    return [f"xdut.{cores[0][0]}.{gate}".lower() for gate in sorted(gates)]


def code_buffers(drive):
    """Inverter pairs from each source node to its CODE pin."""
    lines = [
        ".subckt code_buffer in out vdd vss",
        "XN1 mid in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 mult=1",
        "XP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 mult=1",
        "XN2 out mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 mult=1",
        "XP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 mult=1",
        ".ends",
    ]
    for bit in range(5):
        lines.append(f"RB{bit} {drive}{bit} gate{bit} 500")
        lines.append(f"XB{bit} gate{bit} code{bit} vdd 0 code_buffer")
    return "\n".join(lines)


def hold_cycles(path):
    """Cycles that rodlin_ctrl holds each trial code, from its parameter."""
    match = re.search(r"parameter\s+int\s+HOLD_CYCLES\s*=\s*(\d+)", read_file(path))
    if match is None:
        raise BenchError(f"no HOLD_CYCLES parameter in {path}")
    return int(match.group(1))


def trim_end(hold):
    """End of the trim run: five trials of hold + 1 cycles after the start, and some margin."""
    return START_AT + (5 * (hold + 1) + 10) * 100e-9


def clock_lines():
    return "\n".join([
        "VVDD vdd 0 {vdd}",
        "VCLK clk_src 0 PULSE(0 {vdd} 0 1n 1n 49n 100n)",
        "RCLK clk_src clk 100",
        "VVREF vref_src 0 1.2",
        "RVREF vref_src vref 1k",
    ])


def trim_deck(header, leaves, vvp, hold, target=TARGET_V):
    fuse = [("fuse_high" if FUSE_CODE >> bit & 1 else "fuse_low") for bit in range(4, -1, -1)]
    end = trim_end(hold)
    return f"""Rodlin trim at {TRIM_TEMP:g} C and {TRIM_VDD:g} V
{header}
.temp {TRIM_TEMP:g}
.param vdd={TRIM_VDD:g}
.include "{leaves}"

{clock_lines()}

* Blocks that decide in trim mode. The strobe comes from the bench as the
* gate drives it, 2 ns after each clock edge, because the gate's switching
* took three quarters of this run's time. The regulation run checks that the
* gate holds the pump off in trim mode.
VMODE mode_src 0 PWL(0 0 20n 0 21n {{vdd}})
RMODE mode_src trim_mode 1k
VSTROBE strobe_src 0 PULSE(0 {{vdd}} 2n 1n 1n 47n 100n)
RSTROBE strobe_src strobe 200
CSTROBE strobe 0 10f
XDIVIDER vout tap code0 code1 code2 code3 code4 vdd 0 divider
XCOMPARATOR strobe tap vref cmp vdd 0 comparator

* The run starts from zero (uic) with the supply and select lines at their
* levels, because the operating point put the extracted string on a false
* solution at ff_085C_1v95 (t0 at 2.4 V and t31 at -0.7 V with VOUT at 0).
{divider_supply_state("xdivider", 0)}

* Tester pins
VRST rst_src 0 PWL(0 0 200n 0 201n {{vdd}})
RRST rst_src rst_n 1k
VSTART start_src 0 PWL(0 0 {number(START_AT)} 0 {number(START_AT + 1e-9)} {{vdd}})
RSTART start_src trim_start 1k
RFUSEH vdd fuse_high 10k
RFUSEL fuse_low 0 10k

* Tester force on VOUT through its lead, ramped from zero
VFORCE force_src 0 PWL(0 0 {number(FORCE_RAMP)} {target:.6g})
RFORCE force_src vout 1k
CL vout 0 2p

* Trim controller in Icarus behind its bridges
* Both thresholds sit at mid-supply, because a band between them gives X and
* Icarus then counts 0 to X and X to 1 as two clock edges.
CCMP cmp 0 5f
AIN [clk rst_n trim_mode trim_start cmp {" ".join(fuse)}]
+ [d_clk d_rst_n d_mode d_start d_cmp d_fuse4 d_fuse3 d_fuse2 d_fuse1 d_fuse0] to_digital
.model to_digital adc_bridge in_low={{0.5*vdd}} in_high={{0.5*vdd}}
ACTRL [d_clk d_rst_n d_mode d_start d_cmp d_fuse4 d_fuse3 d_fuse2 d_fuse1 d_fuse0]
+ [d_code4 d_code3 d_code2 d_code1 d_code0 d_done] rodlin_ctrl_vvp
.model rodlin_ctrl_vvp d_cosim simulation="ivlng" sim_args=["{vvp}"]
AOUT [d_code4 d_code3 d_code2 d_code1 d_code0 d_done] [raw4 raw3 raw2 raw1 raw0 raw_done] to_analog
.model to_analog dac_bridge out_low=0 out_high={{vdd}} t_rise=1n t_fall=1n
CDONE raw_done 0 10f
{code_buffers("raw")}

.control
set num_threads=1
save vdd vout raw_done code0 code1 code2 code3 code4
tran 5n {number(end)} uic
meas tran supply avg v(vdd) from=100n to={number(end)}
let half = 0.5*supply
meas tran done_at when v(raw_done)=$&half rise=1
let read_at = done_at + 300n
meas tran bit0 find v(code0) at=$&read_at
meas tran bit1 find v(code1) at=$&read_at
meas tran bit2 find v(code2) at=$&read_at
meas tran bit3 find v(code3) at=$&read_at
meas tran bit4 find v(code4) at=$&read_at
meas tran forced avg v(vout) from={number(START_AT)} to={number(end)}
let stop = time[length(time) - 1]
echo "result stop $&stop"
echo "result supply $&supply"
echo "result done_at $&done_at"
echo "result bit0 $&bit0"
echo "result bit1 $&bit1"
echo "result bit2 $&bit2"
echo "result bit3 $&bit3"
echo "result bit4 $&bit4"
echo "result forced $&forced"
.endc
.end
"""


def regulation_deck(header, leaves, macro, code, vdd, temp, gates, state, steps):
    levels = "\n".join(f"VCODE{bit} level{bit} 0 {{vdd}}" if code >> bit & 1 else f"VCODE{bit} level{bit} 0 0"
                       for bit in range(5))
    differences = "\n".join(f"let vgs{index} = v({gate}) - v(vout)" for index, gate in enumerate(gates))
    extremes = "\n".join(
        f"meas tran vgs{index}_low min vgs{index} from={number(TAIL_MODE_AT)} to={number(REGULATION_END)}\n"
        f"meas tran vgs{index}_high max vgs{index} from={number(TAIL_MODE_AT)} to={number(REGULATION_END)}\n"
        f"echo \"result vgs{index}_low $&vgs{index}_low\"\n"
        f"echo \"result vgs{index}_high $&vgs{index}_high\""
        for index in range(len(gates)))
    saved = " ".join(f"v({gate})" for gate in gates)
    return f"""Rodlin regulation with code {code} at {temp:g} C and {vdd:g} V
{header}
.temp {temp:g}
.param vdd={vdd:g}
.include "{leaves}"
{macro}

{clock_lines()}
VEN en_src 0 PWL(0 0 20n 0 21n {{vdd}})
REN en_src en 1k
CL vout 0 2p
XDUT vdd 0 clk en trim_mode code0 code1 code2 code3 code4 vref vout cmp rodlin
{state}
CCMP cmp 0 5f

* Fused code through the same buffers
{levels}
{code_buffers("level")}

* Trim mode after the window, with the tester forcing the target through its relay
VMODE mode_src 0 PWL(0 0 {number(TAIL_MODE_AT)} 0 {number(TAIL_MODE_AT + 1e-9)} {{vdd}})
RMODE mode_src trim_mode 1k
VFORCE force_src 0 {TARGET_V:g}
RFORCE force_src force_lead 1k
SRELAY force_lead vout relay 0 tester_relay
.model tester_relay sw vt=0.5 vh=0.1 ron=1 roff=1e12
VRELAY relay 0 PWL(0 0 {number(TAIL_FORCE_AT)} 0 {number(TAIL_FORCE_AT + 10e-9)} 1)

.control
set num_threads=1
save vout xdut.ea xdut.eb {saved}
tran 5n {number(REGULATION_END)}
meas tran vout_mean avg v(vout) from={number(WINDOW_FROM)} to={number(WINDOW_TO)}
{differences}
let stop = time[length(time) - 1]
echo "result stop $&stop"
echo "result vout_mean $&vout_mean"
{extremes}

* both branches held off from one cycle after trim mode rises
meas tran enable_peak_a max v(xdut.ea) from={number(TAIL_MODE_AT + 100e-9)} to={number(REGULATION_END)}
meas tran enable_peak_b max v(xdut.eb) from={number(TAIL_MODE_AT + 100e-9)} to={number(REGULATION_END)}
echo "result enable_peak_a $&enable_peak_a"
echo "result enable_peak_b $&enable_peak_b"

* droop, steps and settling of the window
let window_start = {number(WINDOW_FROM)}
let window_end = {number(WINDOW_TO)}
.include "{steps}"
echo "result window_drift_mv $&drift_mv"
echo "result step_max_mv $&step_max_mv"
.endc
.end
"""


def compile_controller(root, directory):
    """rodlin_ctrl compiled for d_cosim, named relative to the run folder."""
    # d_cosim gets the compiled file by a name relative to the run folder,
    # because ngspice lowercases the whole path and the folder may hold capitals.
    vvp = directory / "rodlin_ctrl.vvp"
    print("compiling rodlin_ctrl for d_cosim", flush=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(root / "rtl" / "rodlin_ctrl.sv")])
    if compiled.returncode != 0 or not vvp.is_file():
        raise BenchError("rodlin_ctrl does not compile")
    return vvp


def trim(header, leaves, directory, vvp, hold, target, name):
    """Code that rodlin_ctrl finds with VOUT forced to the target, at 27 C and 1.8 V."""
    end = trim_end(hold)
    expected = ["supply", "done_at", "forced"] + [f"bit{bit}" for bit in range(5)]
    result = run_ngspice(trim_deck(header, leaves, vvp.name, hold, target), name, directory, expected, end)
    if not START_AT < result["done_at"] < end:
        raise BenchError(f"{name}: trim_done rose at {result['done_at']:.4g} s, outside the search")
    code = decode_code([result[f"bit{bit}"] for bit in range(5)], result["supply"])
    print(f"{name}: code {code}, VOUT forced to {result['forced']:.4f} V", flush=True)
    return code


def decode_code(levels, supply):
    """Code from the CODE pin voltages, bit 0 first; a pin between the rails is an error."""
    if len(levels) != 5 or supply <= 0:
        raise BenchError("five CODE levels and a positive supply are needed")
    code = 0
    for bit, level in enumerate(levels):
        share = level / supply
        if 0.1 < share < 0.9:
            raise BenchError(f"CODE{bit} sits at {share:.0%} of the supply")
        code |= (share > 0.5) << bit
    return code


def error_pct(vout_mean):
    """Mean output against the 5.5 V target, in percent."""
    return 100.0 * (vout_mean / TARGET_V - 1.0)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--macro", default="cells/rodlin.spice", help="netlist of the macro and the levels below it")
    arguments = parser.parse_args()

    run = signoff_run(("ngspice", "iverilog"))
    root, directory, header_path, leaves = run.root, run.directory, run.header, run.leaves
    vdd, temp, corner = run.vdd, run.temp, run.corner

    # Read the netlists
    leaves_text = expand(leaves, root, set())
    macro = expand(root / arguments.macro, root, set())
    gates = output_gates(leaves_text, macro)
    print(f"output device gates: {' '.join(gates)}", flush=True)
    header = models_only(header_path)

    # Trim once at 27 C and 1.8 V
    vvp = compile_controller(root, directory)
    hold = hold_cycles(root / "rtl" / "rodlin_ctrl.sv")
    print(f"{corner}: trim at {TRIM_TEMP:g} C and {TRIM_VDD:g} V, {hold} cycles a trial", flush=True)
    code = trim(header, leaves, directory, vvp, hold, TARGET_V, "trim")

    # Regulate with that code at the corner, then enter trim mode
    print(f"{corner}: regulation at {temp:g} C and {vdd:g} V", flush=True)
    expected = ["vout_mean", "window_drift_mv", "step_max_mv", "enable_peak_a", "enable_peak_b"]
    expected += [f"vgs{index}_{side}" for index in range(len(gates)) for side in ("low", "high")]
    state = "\n".join(read_file(root / name) for name in STATE_FILES)
    deck = regulation_deck(header, leaves, macro, code, vdd, temp, gates, state, root / "benches" / "window_steps.inc")
    regulation = run_ngspice(deck, "regulation", directory, expected, REGULATION_END)
    if max(regulation["enable_peak_a"], regulation["enable_peak_b"]) > 0.5 * vdd:
        raise BenchError("the gate enabled a pump branch in trim mode")
    mean_error = error_pct(regulation["vout_mean"])
    vgs_trim = max(abs(regulation[f"vgs{index}_{side}"]) for index in range(len(gates)) for side in ("low", "high"))

    print(f"code = {code}")
    print(f"vgs_trim_max_v = {vgs_trim:.4f}")
    print(f"vout_mean_v = {regulation['vout_mean']:.5f}")
    print(f"window_drift_mv = {regulation['window_drift_mv']:.2f}")
    print(f"step_max_mv = {regulation['step_max_mv']:.2f}")
    print(f"mean_error_pct = {mean_error:.4f}")


if __name__ == "__main__":
    run_bench(main)
