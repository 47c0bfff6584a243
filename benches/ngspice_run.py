#!/usr/bin/env python3
"""Deck helpers shared by the command benches"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace


class BenchError(Exception):
    pass


def number(value):
    return f"{value:.6g}"


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set")
    return value


def read_file(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}")


def models_only(path):
    """Return the model header without its temperature and supply."""
    kept = []
    for line in read_file(path).splitlines():
        lower = line.strip().lower()
        if lower.startswith(".temp") or re.match(r"\.param\s+vdd\s*=", lower):
            continue
        kept.append(line)
    return "\n".join(kept)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def include_target(line):
    match = re.match(r"\.include\s+[\"']?([^\"'\s]+)[\"']?", line, re.IGNORECASE)
    return match.group(1) if match else None


def expand(path, root, seen):
    """Inline a project netlist, resolving its relative includes from the root."""
    path = Path(path).resolve()
    if path in seen:
        return ""
    seen.add(path)
    text = []
    for line in read_file(path).splitlines():
        target = include_target(line.strip())
        if target is None:
            text.append(line)
            continue
        for base in (root, path.parent):
            candidate = (base / target) if not Path(target).is_absolute() else Path(target)
            if candidate.is_file():
                text.append(expand(candidate, root, seen))
                break
        else:
            raise BenchError(f"{path} includes {target}, which does not exist")
    return "\n".join(text)


def instance_parts(line):
    """Split an instance line into name, nodes and subcircuit."""
    words = [word for word in line.split() if "=" not in word]
    return words[0], words[1:-1], words[-1]


def subcircuit_body(text, name):
    body = None
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == name:
            body = [words[2:]]
        elif body is not None and words[0].lower() == ".ends":
            return body
        elif body is not None:
            body.append(line)
    raise BenchError(f"no subcircuit {name} found")


def instances_of(body, cell):
    return [instance_parts(line) for line in body[1:]
            if line[0].lower() == "x" and instance_parts(line)[2].lower() == cell]


def flat_devices(text, cell):
    """Devices of a subcircuit and of the subcircuits below it, as (name, nodes, model, line).

    Nodes are named in the cell's own frame: a port of a child takes the net it is wired to,
    and an inner net of a child is child.net. The schematic core and its flat extraction
    therefore give the same names for every net that the core names."""
    cells = {}
    name = None
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            name = words[1].lower()
            cells[name] = ([port.lower() for port in words[2:] if "=" not in port], [])
        elif words[0].lower() == ".ends":
            name = None
        elif name is not None:
            cells[name][1].append(line)
    if cell not in cells:
        raise BenchError(f"no subcircuit {cell} found")

    def walk(current, nets, prefix, depth):
        if depth > 20:
            raise BenchError(f"subcircuit {cell} nests too deeply")
        ports, body = cells[current]
        found = []
        for line in body:
            if line[0].lower() not in "xcmrd":
                continue
            instance, nodes, model = instance_parts(line)
            nodes = [node.lower() for node in nodes]
            mapped = [nets.get(node, node if node in ("0", "gnd") else f"{prefix}{node}") for node in nodes]
            child = model.lower()
            if line[0].lower() == "x" and child in cells:
                child_ports = cells[child][0]
                if len(child_ports) != len(nodes):
                    raise BenchError(f"{instance} gives {len(nodes)} nodes to {child}, "
                                     f"which has {len(child_ports)} ports")
                found += walk(child, dict(zip(child_ports, mapped)), f"{prefix}{instance.lower()}.", depth + 1)
            else:
                found.append((f"{prefix}{instance.lower()}", mapped, child, line))
        return found

    ports = cells[cell][0]
    return walk(cell, {port: port for port in ports}, "", 0)


def divider_supply_state(instance, code):
    """.ic lines for a run from zero (uic): the supply and a divider's select lines at their levels.

    Without them the supply's step at t=0 kicks the divider's string through the tree's junctions,
    and the kick decays with the string's time constant of about 1 us.
    """
    levels = []
    for bit in range(5):
        high = code >> bit & 1
        levels.append(f"v({instance}.sel{bit})={{vdd * {high}}} v({instance}.sel{bit}_n)={{vdd * {1 - high}}}")
    return ".ic v(vdd)={vdd}\n.ic " + " ".join(levels)


class NgspiceRun:
    """One deck running in ngspice beside the bench, until its results are asked for or it is ended."""

    def __init__(self, deck_text, name, directory):
        self.name = name
        deck = directory / f"{name}.sp"
        self.log = directory / f"{name}.log"
        deck.write_text(deck_text)
        print(f"{name}: running ngspice, log in {self.log}", flush=True)
        self.output = open(self.log, "w")
        self.process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=directory,
                                        stdout=self.output, stderr=subprocess.STDOUT)

    def results(self, expected, stop):
        status = self.process.wait()
        self.output.close()
        return parse_log(self.log.read_text(errors="replace"), self.name, status, expected, stop)

    def end(self):
        # ends only this run's own ngspice, when the bench stops before it finished
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        self.output.close()


def run_ngspice(deck_text, name, directory, expected, stop):
    """Run one deck and return the results that it echoes."""
    return NgspiceRun(deck_text, name, directory).results(expected, stop)


FATAL = re.compile(r"\s*error\b|.*(timestep too small|simulation\(s\) aborted|mismatched xspice/co-simulator"
                   r"|unable to open input file|ic on non-existent node)", re.IGNORECASE)


def fatal_lines(text):
    """Lines of an ngspice log that void its run, warnings that ngspice itself lets pass among them."""
    return [line.strip() for line in text.splitlines() if FATAL.match(line)]


def parse_log(text, name, status, expected, stop):
    """Results that a deck echoed as 'result NAME VALUE', after checking the run."""
    errors = fatal_lines(text)
    if status != 0 or errors:
        first = errors[0] if errors else "no error line"
        raise BenchError(f"{name}: ngspice exited with status {status} and reported: {first}")

    results = {}
    for match in re.finditer(r"^result (\w+) (\S+)\s*$", text, re.MULTILINE):
        try:
            results[match.group(1)] = float(match.group(2))
        except ValueError:
            raise BenchError(f"{name}: unreadable value for {match.group(1)}: {match.group(2)}")
    missing = [key for key in expected + ["stop"] if key not in results]
    if missing:
        raise BenchError(f"{name}: no value for {', '.join(missing)}")

    # A window past the end of the run measures zero with no error
    if results["stop"] < stop * (1 - 1e-6):
        raise BenchError(f"{name}: the run stopped at {results['stop']:.4g} s, short of {stop:.4g} s")
    return results


def run_bench(main):
    """Run a bench's main, turning a BenchError into a message and exit status 1."""
    try:
        main()
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


def signoff_run(tools):
    """Where and at which corner signoff runs this command, after checking the tools it needs."""
    for tool in tools:
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    return SimpleNamespace(root=Path.cwd(), directory=Path(environment("SIGNOFF_DIR")),
                           header=environment("SIGNOFF_HEADER"), leaves=environment("SIGNOFF_NETLIST"),
                           vdd=float(environment("SIGNOFF_VDD")), temp=float(environment("SIGNOFF_TEMP")),
                           corner=environment("SIGNOFF_CORNER"))
