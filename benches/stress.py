#!/usr/bin/env python3
"""Device stress during start-up and regulation"""

import csv
import math
import re

from ngspice_run import BenchError, NgspiceRun, expand, fatal_lines, flat_devices, read_file, run_bench, signoff_run

# ports of rodlin and the start-up stimulus's nets on them
PORTS = ["vdd", "vss", "clk", "en", "trim_mode", "code0", "code1", "code2", "code3", "code4", "vref", "vout", "cmp"]
BENCH_NETS = ["vdd", "0", "clk", "en", "trim_mode", "code0", "code1", "code2", "code3", "code4", "vref", "vout", "cmp"]

# classes of device by model, with the quantities that each reports
MOS = {"sky130_fd_pr__nfet_01v8": ("nfet_01v8", 1), "sky130_fd_pr__pfet_01v8": ("pfet_01v8", -1),
       "sky130_fd_pr__nfet_g5v0d10v5": ("nfet_g5v0d10v5", 1)}
MIMS = ("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2")
RESISTORS = ("sky130_fd_pr__res_xhigh_po", "sky130_fd_pr__res_high_po")

# ranges where the kit's models are valid (SkyWater SKY130 device details)
RANGES = {
    ("mim", "across"): (0.0, 5.0),
    ("nfet_01v8", "vds"): (0.0, 1.95), ("nfet_01v8", "vgs"): (0.0, 1.95), ("nfet_01v8", "vbs"): (-1.95, 0.3),
    ("pfet_01v8", "vds"): (0.0, 1.95), ("pfet_01v8", "vgs"): (0.0, 1.95), ("pfet_01v8", "vbs"): (-1.95, 0.3),
    ("nfet_g5v0d10v5", "vds"): (0.0, 11.0), ("nfet_g5v0d10v5", "vgs"): (0.0, 5.5),
    ("nfet_g5v0d10v5", "vbs"): (-5.5, 0.0),
}


def bench_node(net):
    """ngspice name of a net of rodlin as instanced xdut in the start-up stimulus."""
    if net in ("0", "gnd"):
        return "0"
    if net in PORTS:
        return BENCH_NETS[PORTS.index(net)]
    return f"xdut.{net}"


def voltage(net):
    node = bench_node(net)
    return "0" if node == "0" else f"v({node})"


def base_model(model):
    return re.sub(r"_0p\d+$", "", model.lower())


def quantities(devices):
    """Each quantity to measure as (class, quantity, device, expression), with the nets it reads."""
    found = []
    for name, nodes, model, line in devices:
        model = base_model(model)
        if model in MOS and len(nodes) == 4:
            kind, sign = MOS[model]
            # an extraction does not know drain from source, so both diffusions count as source
            drain, gate, source, body = (voltage(net) for net in nodes)
            found.append((kind, "vds", name, f"{sign}*({drain}-{source})", nodes))
            for diffusion in (source, drain):
                found.append((kind, "vgs", name, f"{sign}*({gate}-{diffusion})", nodes))
                found.append((kind, "vbs", name, f"{sign}*({body}-{diffusion})", nodes))
        elif model in MIMS and len(nodes) == 2:
            top, bottom = (voltage(net) for net in nodes)
            found.append(("mim", "across", name, f"{top}-{bottom}", nodes))
        elif model in RESISTORS and len(nodes) == 3:
            plus, minus, body = (voltage(net) for net in nodes)
            found.append(("resistor", "across", name, f"{plus}-{minus}", nodes))
            found.append(("resistor", "to_body", name, f"{plus}-{body}", nodes))
            found.append(("resistor", "to_body", name, f"{minus}-{body}", nodes))
    return found


def control_lines(found):
    """Lines that reduce each quantity to its extremes over the whole run and echo them."""
    lines = []
    for index, (kind, quantity, name, expression, nodes) in enumerate(found):
        lines.append(f"let q{index} = {expression}")
        lines.append(f"let q{index}_high = vecmax(q{index})")
        lines.append(f"let q{index}_low = vecmin(q{index})")
        lines.append(f'echo "stress {index} $&q{index}_low $&q{index}_high"')
        lines.append(f"unlet q{index}")
    return lines


def stress_deck(startup, found, header, leaves):
    """The start-up deck with every device's nets saved and its extremes echoed at the end."""
    nets = sorted({bench_node(net) for _, _, _, _, nodes in found for net in nodes} - {"0"})
    saves = [f"save {' '.join(f'v({net})' for net in nets[start:start + 8])}" for start in range(0, len(nets), 8)]
    body = startup.replace("set num_threads=1\n", "set num_threads=1\n" + "\n".join(saves) + "\n", 1)
    if body == startup or ".endc" not in body:
        raise BenchError("the start-up deck has no control section to extend")
    # the start-up deck ends on the plot of its linearized waveform, so go back to the transient
    body = body.replace(".endc", "setplot tran1\n" + "\n".join(control_lines(found)) + "\n.endc", 1)
    lines = body.splitlines()
    return "\n".join([lines[0], read_file(header), f'.include "{leaves}"'] + lines[1:]) + "\n"


def extremes(log, count):
    values = {}
    for match in re.finditer(r"^stress (\d+) (\S+) (\S+)\s*$", log, re.MULTILINE):
        try:
            low, high = float(match.group(2)), float(match.group(3))
        except ValueError:
            raise BenchError(f"unreadable stress line: {match.group(0).strip()}")
        if not (math.isfinite(low) and math.isfinite(high)):
            raise BenchError(f"stress quantity {match.group(1)} is not a number")
        values[int(match.group(1))] = (low, high)
    missing = count - len(values)
    if missing:
        raise BenchError(f"{missing} of {count} stress quantities were not measured")
    return values


def group_name(kind, name, nodes):
    """MIMs are grouped by the nets they join, since the array's units are many devices."""
    if kind == "mim":
        block = name.split(".")[0]
        return f"{block} {nodes[0].split('.')[-1]}-{nodes[1].split('.')[-1]}"
    return name


def summarise(found, values):
    """Worst of each class and quantity, and the extremes of each MIM group."""
    classes = {}
    mims = {}
    for index, (kind, quantity, name, expression, nodes) in enumerate(found):
        low, high = values[index]
        key = (kind, quantity)
        if quantity in ("vbs", "across") or kind == "resistor":
            entry = classes.setdefault(key, {"low": (low, name), "high": (high, name)})
            entry["low"] = min(entry["low"], (low, name))
            entry["high"] = max(entry["high"], (high, name))
        else:
            magnitude = max(abs(low), abs(high))
            entry = classes.setdefault(key, {"high": (magnitude, name)})
            entry["high"] = max(entry["high"], (magnitude, name))
        if kind == "mim":
            group = group_name(kind, name, nodes)
            previous = mims.get(group, (low, high))
            mims[group] = (min(previous[0], low), max(previous[1], high))
    return classes, mims


def main():
    run = signoff_run(("ngspice",))
    root, directory = run.root, run.directory
    leaves_text = expand(run.leaves, root, set())
    macro = expand(root / "cells" / "rodlin.spice", root, set())
    devices = flat_devices(leaves_text + "\n" + macro, "rodlin")
    found = quantities(devices)
    kinds = {kind for kind, *_ in found}
    for needed in ("mim", "nfet_01v8", "pfet_01v8", "nfet_g5v0d10v5", "resistor"):
        if needed not in kinds:
            raise BenchError(f"no {needed} found in the macro")
    print(f"{run.corner}: {len(devices)} devices, {len(found)} quantities", flush=True)

    # Run the start-up bench with the stress lines added
    startup = expand(root / "benches" / "startup.sp", root, set())
    deck = stress_deck(startup, found, run.header, run.leaves)
    started = NgspiceRun(deck, "stress", directory)
    status = started.process.wait()
    started.output.close()
    log = (directory / "stress.log").read_text(errors="replace")
    errors = fatal_lines(log)
    if status != 0 or errors:
        raise BenchError(f"the stress run ended with status {status}: {errors[0] if errors else 'no error line'}")
    values = extremes(log, len(found))
    classes, mims = summarise(found, values)

    # Write every MIM group and every class, against the kit's ranges
    with open(directory / "stress.csv", "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["what", "quantity", "lowest_v", "highest_v", "device", "range_low_v", "range_high_v"])
        for (kind, quantity), entry in sorted(classes.items()):
            low = entry.get("low", (None, ""))
            high = entry["high"]
            bounds = RANGES.get((kind, quantity), ("", ""))
            writer.writerow([kind, quantity, "" if low[0] is None else f"{low[0]:.3f}", f"{high[0]:.3f}",
                             high[1], *bounds])
        for group, (low, high) in sorted(mims.items()):
            writer.writerow([group, "across", f"{low:.3f}", f"{high:.3f}", "", *RANGES[("mim", "across")]])
    print(f"wrote {directory / 'stress.csv'}", flush=True)

    for (kind, quantity), entry in sorted(classes.items()):
        high, where = entry["high"]
        print(f"{kind}_{quantity}_max_v = {high:.4f}")
        print(f"{kind} {quantity}: highest {high:.3f} V at {where}", flush=True)
        if "low" in entry:
            low, where = entry["low"]
            print(f"{kind}_{quantity}_min_v = {low:.4f}")
            print(f"{kind} {quantity}: lowest {low:.3f} V at {where}", flush=True)


if __name__ == "__main__":
    run_bench(main)
