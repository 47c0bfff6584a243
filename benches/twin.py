#!/usr/bin/env python3
"""Uniform-distribution twin of the pump core"""

import math
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "cells"))
sys.path.insert(0, str(ROOT / "benches"))
from gen_ladder import DRIVE_W_PER_UNIT, MIN_W, PMOS_RATIO, TAPER  # noqa: E402
from ngspice_run import BenchError, environment, logical_lines, number, read_file, run_bench  # noqa: E402
from ngspice_run import parse_log as shared_parse_log  # noqa: E402
from ngspice_run import run_ngspice as shared_run_ngspice  # noqa: E402

CORE_BENCH = ROOT / "benches" / "core.sp"
CORE_NETLIST = ROOT / "cells" / "core.spice"
LEAVES = {"a": ("ladder_a", "drivers_a"), "b": ("ladder_b", "drivers_b")}
TARGET_V = 5.39
MIM = "sky130_fd_pr__cap_mim_m3_1"
KIT_TUB = "sky130_fd_pr__model__parasitic__diode_ps2dn"
TUB = "tub_ps2dn"

# Search limits
RUNS = 6
TOLERANCE = 0.01
LARGEST_STEP = 2.0

# Largest difference of the split tub diode from the kit's, in charge and in forward current
TUB_AGREEMENT = 1e-3


# Netlist reading

def subcircuits(text):
    """Ports and body lines of every subcircuit in a netlist, by lowercase name."""
    cells = {}
    name = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name is not None:
                raise BenchError(f"subcircuit {name} has no .ends")
            if len(words) < 2:
                raise BenchError("a .subckt line names no subcircuit")
            name = words[1].lower()
            cells[name] = ([port.upper() for port in words[2:]], [])
        elif keyword == ".ends":
            name = None
        elif name is not None:
            cells[name][1].append(line)
    if name is not None:
        raise BenchError(f"subcircuit {name} has no .ends")
    return cells


def instance(line):
    """Name, nodes, model and parameters of an X line."""
    words = line.split()
    positional = [word for word in words[1:] if "=" not in word]
    if len(positional) < 2:
        raise BenchError(f"unreadable instance: {line}")
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            parameters[key.lower()] = value
    return words[0], [node.upper() for node in positional[:-1]], positional[-1].lower(), parameters


def instance_line(name, nodes, model, parameters):
    values = " ".join(f"{key}={value}" for key, value in parameters.items())
    return f"{name} {' '.join(nodes)} {model} {values}"


def parameter(parameters, key, where):
    try:
        return float(parameters[key])
    except (KeyError, ValueError):
        raise BenchError(f"no numeric {key} in {where}")


def devices(body, kind):
    """X lines of a body whose model name contains kind."""
    return [line for line in body if line[0] in "xX" and kind in instance(line)[2]]


def ladder_units(body):
    """MIM units on each bottom plate of a ladder, and the unit's W and L."""
    units = {}
    sizes = set()
    for line in devices(body, "cap_mim"):
        name, nodes, model, parameters = instance(line)
        if len(nodes) != 2:
            raise BenchError(f"MIM {name} has {len(nodes)} terminals")
        units[nodes[1]] = units.get(nodes[1], 0) + 1
        sizes.add((parameter(parameters, "w", name), parameter(parameters, "l", name)))
    if not units:
        raise BenchError("the ladder holds no MIM capacitor")
    if len(sizes) != 1:
        raise BenchError(f"the ladder mixes MIM sizes {sorted(sizes)}")
    return units, sizes.pop()


def driver_stages(body, plates):
    """Last and first inverter devices of the driver of each plate."""
    transistors = [instance(line) for line in devices(body, "fet_")]
    stages = {}
    for plate in plates:
        last = [device for device in transistors if device[1][0] == plate]
        inner = {device[1][1] for device in last}
        first = [device for device in transistors if device[1][0] in inner]
        pairs = [sorted("pfet" in device[2] for device in side) for side in (last, first)]
        if len(inner) != 1 or pairs != [[False, True], [False, True]]:
            raise BenchError(f"no two-inverter driver found on plate {plate}")
        stages[plate] = {"last": last, "first": first}
    return stages


# Driver sizing rule

def driver_widths(units):
    """NMOS and PMOS widths of the first and last inverters for a capacitor of the given units."""
    last_n = round(max(MIN_W, DRIVE_W_PER_UNIT * units), 2)
    first_n = round(max(MIN_W, last_n / TAPER), 2)
    return {"last": (last_n, round(PMOS_RATIO * last_n, 2)), "first": (first_n, round(PMOS_RATIO * first_n, 2))}


def check_driver_rule(body, units):
    """Fail unless every driver has the widths that the rule gives its capacitor."""
    for plate, stage in driver_stages(body, units).items():
        widths = driver_widths(units[plate])
        for side in ("last", "first"):
            for name, nodes, model, parameters in stage[side]:
                expected = widths[side][1 if "pfet" in model else 0]
                drawn = parameter(parameters, "w", name)
                if abs(drawn - expected) > 1e-6:
                    raise BenchError(f"{name} on plate {plate} is {drawn} um wide where the sizing rule "
                                     f"gives {expected} um for {units[plate]} units")


# Tub diode

def tub_model(header):
    """The kit's ps2dn diode as a subcircuit of three diodes with the same current and charge.

    ngspice 45 takes a diode's sidewall charge above fcs*php with the bottom junction's F1, so
    the charge steps where a tub is forward-biased by 0.27 V and a transient stalls there. The
    twin's last stages swing their tubs that far at start-up. Here one diode carries the kit's
    current with no charge, and two charge-only diodes carry the bottom and the sidewall
    junctions, each written as a bottom junction."""
    card = None
    for line in logical_lines(read_file(header)):
        match = re.match(r"\.include\s+[\"']?([^\"'\s]+)", line, re.IGNORECASE)
        if match is None or card is not None:
            continue
        inside = False
        for model_line in logical_lines(read_file(match.group(1))):
            words = model_line.lower().split()
            if words[:2] == [".subckt", KIT_TUB]:
                inside = True
            elif inside and words[0] == ".ends":
                break
            elif inside and words[0] == ".model":
                card = model_line
    if card is None:
        raise BenchError(f"no model of {KIT_TUB} in the files that {header} includes")

    kit = {key.lower(): value for key, value in
           re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|[^\s{}=]+)", card.split(None, 3)[3])}
    missing = [key for key in ("cj", "mj", "pb", "cjsw", "mjsw", "php", "cta", "ctp", "tpb", "tphp", "js", "jsw")
               if key not in kit]
    if missing:
        raise BenchError(f"the {KIT_TUB} model gives no {', '.join(missing)}")
    charge = {key: value for key, value in kit.items() if key not in ("bv", "ibv")}
    current = dict(kit, cj="0", cjsw="0")
    bottom = dict(charge, js="0", jsw="0", cjsw="0")
    sidewall = dict(charge, js="0", jsw="0", cjsw="0", cj=kit["cjsw"], mj=kit["mjsw"], pb=kit["php"],
                    cta=kit["ctp"], tpb=kit["tphp"])

    def card_line(name, values):
        return f".model {name} d " + " ".join(f"{key}={value}" for key, value in values.items())

    return "\n".join([
        f".subckt {TUB} a c area=1 perim=1",
        f"dcurrent a c {TUB}_current area={{area}} pj={{perim}}",
        f"dbottom a c {TUB}_bottom area={{area}} pj=0",
        f"dsidewall a c {TUB}_sidewall area={{perim}} pj=0",
        card_line(f"{TUB}_current", current),
        card_line(f"{TUB}_bottom", bottom),
        card_line(f"{TUB}_sidewall", sidewall),
        f".ends {TUB}",
    ])


def with_tubs(body):
    """Body with every kit tub diode replaced by the split one."""
    rewritten = []
    for line in body:
        if line[0] in "xX" and instance(line)[2] == KIT_TUB:
            name, nodes, model, parameters = instance(line)
            line = instance_line(name, nodes, TUB, parameters)
        rewritten.append(line)
    return rewritten


def kit_tub_size(body):
    """Area and perimeter parameters of the first kit tub diode of a ladder body."""
    for line in body:
        if line[0] in "xX" and instance(line)[2] == KIT_TUB:
            parameters = instance(line)[3]
            if "area" in parameters and "perim" in parameters:
                return f"area={parameters['area']} perim={parameters['perim']}"
    raise BenchError(f"the ladder holds no {KIT_TUB} with an area and a perimeter")


def tub_check_deck(header, tub, size):
    """One tub as the kit's diode and as the split one, from the same source."""
    return f"""Split tub diode against the kit's
.include "{header}"
{tub}

* The ramp stops at 0.25 V of forward bias, short of the kit's charge step
VDRIVE drive 0 DC 0 PWL(0 0 1u 6 3u -0.25 4u -0.25)
VKIT drive kit 0
VSPLIT drive split 0
XKIT 0 kit {KIT_TUB} {size}
XSPLIT 0 split {TUB} {size}

.control
set num_threads=1
tran 1n 4u
meas tran charge_kit integ i(vkit) from=1u to=3u
meas tran charge_split integ i(vsplit) from=1u to=3u
let stop = time[length(time) - 1]
echo "result stop $&stop"
echo "result charge_kit $&charge_kit"
echo "result charge_split $&charge_split"
alter vdrive dc=-0.4
op
let current_kit = i(vkit)
let current_split = i(vsplit)
echo "result current_kit $&current_kit"
echo "result current_split $&current_split"
.endc
.end
"""


def tub_agreement(results):
    """Relative differences of the split diode's charge and forward current from the kit's."""
    errors = []
    for figure in ("charge", "current"):
        kit, split = results[f"{figure}_kit"], results[f"{figure}_split"]
        if kit == 0:
            raise BenchError(f"the kit's tub diode gives no {figure}")
        errors.append(abs(split / kit - 1))
    if max(errors) > TUB_AGREEMENT:
        raise BenchError(f"the split tub diode differs from the kit's by {errors[0]:.2e} in charge "
                         f"and {errors[1]:.2e} in forward current")
    return errors


# Twin cells

def twin_ladder(body, count, width):
    """Ladder body with every stage's capacitor made of count MIMs of the given W."""
    rewritten = []
    done = set()
    for line in body:
        if line[0] not in "xX" or "cap_mim" not in instance(line)[2]:
            rewritten.append(line)
            continue
        name, nodes, model, parameters = instance(line)
        if nodes[1] in done:
            continue
        done.add(nodes[1])
        stem = name.rsplit("_", 1)[0]
        parameters = dict(parameters, w=number(width))
        rewritten += [instance_line(f"{stem}_{index}", nodes, model, parameters) for index in range(count)]
    return rewritten


def twin_drivers(body, plates, units):
    """Driver body with the inverters of every plate sized by the rule for the given units."""
    widths = driver_widths(units)
    sizes = {}
    for stage in driver_stages(body, plates).values():
        for side in ("last", "first"):
            for name, nodes, model, parameters in stage[side]:
                sizes[name] = widths[side][1 if "pfet" in model else 0]

    rewritten = []
    for line in body:
        name = line.split()[0]
        if name not in sizes:
            rewritten.append(line)
            continue
        name, nodes, model, parameters = instance(line)
        width = sizes[name]
        extension = parameter(parameters, "ad", name) / parameter(parameters, "w", name)
        area = number(width * extension)
        perimeter = number(2 * (width + extension))
        parameters.update({"w": number(width), "ad": area, "as": area, "pd": perimeter, "ps": perimeter})
        rewritten.append(instance_line(name, nodes, model, parameters))
    return rewritten


def subcircuit_text(name, ports, body):
    return "\n".join([f".subckt {name} {' '.join(ports)}"] + body + [f".ends {name}"])


def shares(cells):
    """Parts of every capacitor that each branch carries, from the linear ladders."""
    totals = {branch: sum(ladder_units(cells[ladder][1])[0].values()) for branch, (ladder, _) in LEAVES.items()}
    common = math.gcd(*totals.values())
    return {branch: total // common for branch, total in totals.items()}


def twin_design(part_units, unit_capacitance, fit):
    """MIMs a part and their W for a part of part_units units, from the fit C = c0 + c1 W."""
    count = math.ceil(part_units - 1e-9)
    intercept, slope = fit
    width = (part_units * unit_capacitance / count - intercept) / slope
    return count, width


def linear_netlist(cells, tub):
    """Leaf cells as drawn, with the split tub diode."""
    text = [tub]
    for ladder, drivers in LEAVES.values():
        text.append(subcircuit_text(ladder, cells[ladder][0], with_tubs(cells[ladder][1])))
        text.append(subcircuit_text(drivers, *cells[drivers]))
    return "\n".join(text) + "\n"


def twin_netlist(cells, parts, count, width, part_units, tub):
    """Leaf cells of the twin under the linear cells' names, with the split tub diode."""
    text = [tub]
    for branch, (ladder, drivers) in LEAVES.items():
        ladder_ports, ladder_body = cells[ladder]
        drivers_ports, drivers_body = cells[drivers]
        plates = ladder_units(ladder_body)[0]
        ladder_body = twin_ladder(with_tubs(ladder_body), parts[branch] * count, width)
        drivers_body = twin_drivers(drivers_body, plates, parts[branch] * part_units)
        text.append(subcircuit_text(ladder, ladder_ports, ladder_body))
        text.append(subcircuit_text(drivers, drivers_ports, drivers_body))
    return "\n".join(text) + "\n"


# Decks

def core_stimulus(path):
    """Circuit lines of the core bench below its title, and its tran line."""
    lines = read_file(path).splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    if not starts:
        raise BenchError(f"{path} has no control section")
    circuit = [line for line in lines[1:starts[0]] if not line.strip().lower().startswith(".include")]
    if not any(line.lower().startswith("xcore ") for line in circuit):
        raise BenchError(f"{path} has no xcore instance")
    trans = [line.strip() for line in lines[starts[0]:] if re.match(r"\s*tran\s", line, re.IGNORECASE)]
    if len(trans) != 1:
        raise BenchError(f"{path} has {len(trans)} tran lines")
    return "\n".join(circuit), trans[0]


def rise_deck(title, header, cells, stimulus, tran, probes):
    probe_lines = "\n".join(f"xprobe{index} 0 0 {MIM} w={number(width)} l={number(length)}"
                            for index, (width, length) in enumerate(probes))
    probe_echoes = "\n".join(f"let capacitance = @c.xprobe{index}.c1[capacitance]\n"
                             f"echo \"result probe{index} $&capacitance\""
                             for index in range(len(probes)))
    return f"""{title}
.include "{header}"
.include "{cells}"
.include "{CORE_NETLIST}"

{stimulus}

* MIM capacitance at the corner
{probe_lines}

.control
set num_threads=1
save v(vout)
stop when v(vout) > {TARGET_V}
{tran}
let rise = -1
meas tran rise when v(vout)={TARGET_V} rise=1
let stop = time[length(time) - 1]
echo "result stop $&stop"
echo "result rise $&rise"
{probe_echoes}
.endc
.end
"""


def parse_log(text, name, status, expected):
    """Results that a rise deck echoed, after checking the run and its crossing."""
    results = shared_parse_log(text, name, status, expected, 0)
    if results["rise"] <= 0:
        raise BenchError(f"{name}: VOUT never reached {TARGET_V} V by {results['stop']:.4g} s")
    return results


def run_ngspice(deck_text, name, directory, probes):
    expected = ["stop", "rise"] + [f"probe{index}" for index in range(probes)]
    deck = directory / f"{name}.sp"
    log = directory / f"{name}.log"
    deck.write_text(deck_text)
    print(f"{name}: running ngspice, log in {log}", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as output:
        status = subprocess.run(["ngspice", "-b", str(deck)], cwd=directory,
                                stdout=output, stderr=subprocess.STDOUT).returncode
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    results = parse_log(log.read_text(errors="replace"), name, status, expected)
    print(f"{name}: rise {results['rise'] * 1e6:.4f} us, {seconds:.1f} s of CPU", flush=True)
    return results


# Search

def match_rise(rise_of, target, start, runs=RUNS, tolerance=TOLERANCE):
    """CTOT whose rise meets the target within tolerance, by a log-log secant held inside its bracket.

    The rise must fall as CTOT grows. Each step is limited to a factor LARGEST_STEP, and a step
    that leaves the bracket found so far is replaced by the bracket's geometric mean."""
    points = []
    ctot = start
    for run in range(1, runs + 1):
        rise = rise_of(ctot)
        points.append((ctot, rise))
        error = rise / target - 1
        print(f"search run {run} of {runs}: CTOT {ctot * 1e12:.4f} pF rises in {rise * 1e6:.4f} us, "
              f"{100 * error:+.2f} % from {target * 1e6:.4f} us", flush=True)
        if abs(error) <= tolerance:
            return ctot, rise

        # Take the next CTOT from the last two runs, or from rise ~ 1/CTOT after the first
        if len(points) == 1:
            slope = -1.0
        else:
            (ctot_a, rise_a), (ctot_b, rise_b) = points[-2:]
            slope = math.log(rise_b / rise_a) / math.log(ctot_b / ctot_a)
            if not slope < 0:
                raise BenchError(f"the rise does not fall as CTOT grows from {ctot_a * 1e12:.4f} "
                                 f"to {ctot_b * 1e12:.4f} pF, so no bracket can be found")
        step = (target / rise) ** (1 / slope)
        following = ctot * min(LARGEST_STEP, max(1 / LARGEST_STEP, step))

        # Keep inside the bracket
        low = max((point[0] for point in points if point[1] > target), default=None)
        high = min((point[0] for point in points if point[1] < target), default=None)
        if low is not None and high is not None and not low < following < high:
            following = math.sqrt(low * high)
        ctot = following

    bracketed = any(point[1] > target for point in points) and any(point[1] < target for point in points)
    raise BenchError(f"the twin did not match the rise within {100 * tolerance:g} % in {runs} runs "
                     f"({'bracketed' if bracketed else 'no bracket found'})")


# Bench

def main():
    directory = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    corner = environment("SIGNOFF_CORNER")
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice is not on PATH")

    # Read the linear leaves
    cells = subcircuits(read_file(netlist))
    for names in LEAVES.values():
        for name in names:
            if name not in cells:
                raise BenchError(f"{netlist} holds no subcircuit {name}")
    parts = shares(cells)
    linear_units = 0
    sizes = set()
    for branch, (ladder, drivers) in LEAVES.items():
        units, size = ladder_units(cells[ladder][1])
        check_driver_rule(cells[drivers][1], units)
        sizes.add(size)
        linear_units += sum(units.values())
        print(f"{ladder}: {sum(units.values())} units on {len(units)} plates, {parts[branch]} part(s) "
              f"of every capacitor", flush=True)
    if len(sizes) != 1:
        raise BenchError(f"the branches use different MIM units {sorted(sizes)}")
    unit_w, unit_l = sizes.pop()
    stages = len(ladder_units(cells[LEAVES["a"][0]][1])[0])
    total_parts = sum(parts.values())
    stimulus, tran = core_stimulus(CORE_BENCH)
    tub = tub_model(header)

    # Check the split tub diode against the kit's on one tub
    size = kit_tub_size(cells[LEAVES["a"][0]][1])
    check = shared_run_ngspice(tub_check_deck(header, tub, size), "tub_check", directory,
                               ["charge_kit", "charge_split", "current_kit", "current_split"], 4e-6)
    charge_error, current_error = tub_agreement(check)
    print(f"split tub diode ({size}): charge {charge_error:.1e} and forward current {current_error:.1e} "
          f"from the kit's", flush=True)

    # Time the linear core as drawn, with the MIM fit at the corner. Its tubs
    # take the split diode too: at this slope the kit's own diode stalls the
    # run where the last nodes swing below VSS at the first PHI2 edge.
    print(f"{corner}: linear core", flush=True)
    probes = [(unit_w, unit_l), (unit_w / 2, unit_l)]
    linear_path = directory / "linear_cells.spice"
    linear_path.write_text(linear_netlist(cells, tub))
    linear = run_ngspice(rise_deck("Rodlin linear core rise, split tub diodes", header, linear_path, stimulus, tran,
                                   probes), "linear", directory, len(probes))
    unit_capacitance = linear["probe0"]
    slope = (linear["probe0"] - linear["probe1"]) / (unit_w / 2)
    fit = (linear["probe0"] - slope * unit_w, slope)
    ctot = linear_units * unit_capacitance
    target = linear["rise"]
    print(f"linear core: CTOT {ctot * 1e12:.4f} pF, rise {target * 1e6:.4f} us", flush=True)

    # Search the twin's CTOT
    # Every twin MIM has one W and each branch holds its parts' share of them,
    # so the 1:2 split is exact in capacitance at every count.
    twin_runs = []

    def twin_rise(twin_ctot):
        part_units = twin_ctot / (stages * total_parts * unit_capacitance)
        count, width = twin_design(part_units, unit_capacitance, fit)
        if not 0 < width <= unit_w * (1 + 1e-6):
            raise BenchError(f"no MIM width gives {part_units:.4f} units a part")
        name = f"twin{len(twin_runs) + 1}"
        print(f"{name}: {stages} stages of {total_parts} x {count} MIMs at W={width:.4f} um, "
              f"{part_units:.4f} units a part", flush=True)
        cells_path = directory / f"{name}_cells.spice"
        cells_path.write_text(twin_netlist(cells, parts, count, width, part_units, tub))
        deck = rise_deck(f"Rodlin twin core rise, {count} MIMs of W={number(width)} a part", header, cells_path,
                         stimulus, tran, [(width, unit_l)])
        result = run_ngspice(deck, name, directory, 1)
        built = stages * total_parts * count * result["probe0"]
        if abs(built / twin_ctot - 1) > 1e-3:
            raise BenchError(f"{name}: built {built * 1e12:.4f} pF for a CTOT of {twin_ctot * 1e12:.4f} pF")
        twin_runs.append(result)
        return result["rise"]

    twin_ctot, twin_rise_s = match_rise(twin_rise, target, ctot)

    print(f"rise_us = {target * 1e6:.4f}")
    print(f"twin_rise_us = {twin_rise_s * 1e6:.4f}")
    print(f"ctot_pf = {ctot * 1e12:.4f}")
    print(f"twin_ctot_pf = {twin_ctot * 1e12:.4f}")
    print(f"ctot_ratio = {ctot / twin_ctot:.4f}")


if __name__ == "__main__":
    run_bench(main)
