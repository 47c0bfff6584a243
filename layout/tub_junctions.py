#!/usr/bin/env python3
"""Deep n-well sidewall junctions of the drawn core"""

import argparse
import ast
import operator
import os
import re
import sys
from pathlib import Path

STAGES = 10

# The kit's Magic rules extract deep n-well as an area capacitance only, so each
# drawn tub's sidewall junction to the substrate is added here. One file serves
# every corner, so the junction is taken at the corner that sets the rise time.
PROCESS = "ss"
TEMP = -20.0
VDD = 1.65

# Mean level of pump node k in regulation, VDD + k (VOUT + VD - VDD) / N
VOUT = 5.5
VD = 0.6

KIT_TUB = "sky130_fd_pr__model__parasitic__diode_ps2dn"
DNWELL = (64, 18)
CAPM = (89, 44)


class GeneratorError(Exception):
    pass


# Kit parameters

OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}


def evaluate(expression, names):
    """Value of a SPICE parameter expression of numbers, names and arithmetic."""
    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in names:
                raise GeneratorError(f"unknown parameter {node.id} in {expression}")
            return names[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.operand))
        raise GeneratorError(f"cannot evaluate {expression}")
    try:
        return value(ast.parse(expression.strip().strip("{}"), mode="eval"))
    except SyntaxError:
        raise GeneratorError(f"cannot read {expression}")


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise GeneratorError(f"cannot read {path}: {error.strerror}")


def parameter_definition(text, name, path):
    """Braced expression of a .param, without its Monte-Carlo term."""
    match = re.search(rf"^[.+]\s*(?:param\s+)?{name}\s*=\s*(\{{[^}}]*\}})", text, re.IGNORECASE | re.MULTILINE)
    if match is None:
        raise GeneratorError(f"{path} defines no {name}")
    return match.group(1)


def junction_card(pdk_root, process):
    """Sidewall parameters of the kit's deep n-well diode at a process corner, at its reference temperature."""
    kit = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "continuous"
    corner_path = kit / f"parameters_fet_{process}.spice"
    global_path = kit / "models_global.spice"
    diode_path = kit / "models_diodes.spice"

    names = {"corner_factor": 1.0}
    names["sw_dnw_sub_cj"] = evaluate(parameter_definition(read(corner_path), "sw_dnw_sub_cj", corner_path), names)
    names["sw_func_dnw_sub_cj"] = evaluate(
        parameter_definition(read(global_path), "sw_func_dnw_sub_cj", global_path), names)

    text = read(diode_path)
    match = re.search(rf"^\.subckt\s+{KIT_TUB}\s.*?^\.model\s+\S+\s+d\s*(.*?)^\.ends", text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if match is None:
        raise GeneratorError(f"{diode_path} holds no model of {KIT_TUB}")
    values = dict((key.lower(), value) for key, value in
                  re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|[^\s{}=]+)", match.group(1)))
    card = {}
    for key in ("cjsw", "mjsw", "php", "ctp", "tphp", "tref"):
        if key not in values:
            raise GeneratorError(f"the {KIT_TUB} model gives no {key}")
        card[key] = evaluate(values[key], names)
    return card


def sidewall(card, perimeter, level, temp):
    """Linear capacitance with the sidewall junction's charge from 0 V to level (F), perimeter in um."""
    delta = temp - card["tref"]
    capacitance = card["cjsw"] * (1 + card["ctp"] * delta) * perimeter
    potential = card["php"] - card["tphp"] * delta
    grading = card["mjsw"]
    charge = capacitance * potential / (1 - grading) * ((1 + level / potential) ** (1 - grading) - 1)
    return charge / level


def node_level(k, vdd=VDD):
    return vdd + k * (VOUT + VD - vdd) / STAGES


# Drawing

def tubs(layout_path):
    """Each branch's tubs from the VDD end, as (x, perimeter) in um: A above the MIM array, B below."""
    import klayout.db as db

    if not Path(layout_path).is_file():
        raise GeneratorError(f"no layout at {layout_path}")
    layout = db.Layout()
    layout.read(str(layout_path))
    top = layout.top_cell()

    def region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            raise GeneratorError(f"{layout_path} has no layer {layer[0]}/{layer[1]}")
        return db.Region(top.begin_shapes_rec(index)).merged()

    array = region(CAPM).bbox()
    if array.empty():
        raise GeneratorError(f"{layout_path} has no MIM array")
    middle = array.center().y
    found = {"a": [], "b": []}
    for polygon in region(DNWELL).each():
        box = polygon.bbox()
        branch = "a" if box.center().y > middle else "b"
        found[branch].append((box.center().x * layout.dbu, polygon.perimeter() * layout.dbu))
    for branch, shapes in found.items():
        if len(shapes) != STAGES + 1:
            raise GeneratorError(f"branch {branch} has {len(shapes)} deep n-well tubs in {layout_path}, "
                                 f"not {STAGES + 1}")
        shapes.sort()
    return found


# Netlist

def with_junctions(extracted_text, shapes, card):
    """The extraction with a capacitor from each tub's node to VSS, before the core's .ends."""
    nets = {net.lower() for net in re.findall(r"\S+", extracted_text)}
    lines = ["* deep n-well sidewall of each drawn tub to the substrate, by layout/tub_junctions.py"]
    for branch, found in shapes.items():
        for k, (x, perimeter) in enumerate(found):
            node = "VDD" if k == 0 else f"n{branch}{k}"
            if node.lower() not in nets:
                raise GeneratorError(f"the extraction has no net {node}")
            level = node_level(k)
            value = sidewall(card, perimeter, level, TEMP)
            lines.append(f"Ctub_{branch}{k} {node} VSS {value:.4e}")
    body = extracted_text.rstrip().splitlines()
    ends = [index for index, line in enumerate(body) if line.lower().startswith(".ends")]
    if len(ends) != 1:
        raise GeneratorError(f"the extraction holds {len(ends)} .ends lines, not one")
    title = "* Generated by layout/tub_junctions.py from signoff's extraction of the drawn core; do not edit"
    return "\n".join([title] + body[:ends[0]] + lines + body[ends[0]:]) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", help="signoff's extraction of the core (signoff extract)")
    parser.add_argument("layout", help="GDS of the core")
    parser.add_argument("output")
    arguments = parser.parse_args()

    try:
        card = junction_card(os.environ.get("PDK_ROOT", "/opt/pdk"), PROCESS)
        shapes = tubs(arguments.layout)
        text = with_junctions(read(arguments.extracted), shapes, card)
    except GeneratorError as error:
        print(f"tub_junctions: {error}", file=sys.stderr)
        sys.exit(1)
    Path(arguments.output).write_text(text)
    for branch, found in shapes.items():
        values = [sidewall(card, perimeter, node_level(k), TEMP) * 1e15 for k, (x, perimeter) in enumerate(found)]
        print(f"branch {branch}: {len(found)} tubs, perimeter {found[0][1]:.2f} um, "
              f"sidewall {min(values):.2f} to {max(values):.2f} fF")
    print(f"wrote {arguments.output}")


if __name__ == "__main__":
    main()
