#!/usr/bin/env python3
"""Divider schematic generator."""

import math
import sys
from pathlib import Path

# Output and string current
TARGET = 5.5
CURRENT = 0.5e-6
REFERENCE = 1.2

# Ideal code values, equal steps in ratio from code 0 to code 31
IDEAL_LOW = 4.87
IDEAL_HIGH = 6.20
CODES = 32

# res_xhigh_po of the kit, 0.35 um wide
UNIT_W = 0.35
HEAD_OHM = 111.95
BODY_OHM_PER_UM = 7375.9
LENGTH_OFFSET = 0.0592
POLY_AREA_FF = 0.106
POLY_AREA_EXTENSION = 2.08
POLY_WIDTH_LOSS = 0.056
POLY_EDGE_FF = 0.0504
POLY_EXTENSION = 4.16

# Segments of the upper and lower parts
UPPER_SEGMENTS = 4
LOWER_SEGMENTS = 1

# MIM of cap_mim_m3_1 (fF per um2, and growth of each side in um)
MIM_AREA_FF = 2.0
MIM_GROWTH = 0.15
TRIM_PIECES = 2
TRIM_CAP_FF = 600.0

# Tree switches
PASS_P_W = 0.7
PASS_N_W = 0.42
INV_N_W = 0.42
INV_P_W = 0.84
LENGTH = 0.15

# Drawn wiring (fF), from signoff's extraction of layout/divider.tcl: each
# net's capacitance to ground and to the quiet nets (supplies, select lines).
# The held nodes carry the MIM bottom plates and the channel tracks; t0, t16
# and t31 carry TAP_WIRE as the other taps do, and NODE_WIRE beyond it.
TAP_WIRE = 0.85
LEVEL_WIRE = [0.76, 0.96, 1.28, 1.9]
OUT_WIRE = 1.08
SELECT_WIRE = [22, 17, 14, 11, 8]
NODE_WIRE = {"u1": 19.9, "u2": 20.4, "u3": 22.8, "t0": 30.8, "t16": 15.3, "t31": 7.3}

# Drawn coupling across each MIM (fF): its top plate's contact strip over the
# bottom plate and the tracks beside its neighbour's, in parallel with it
MIM_WIRE = {"C1a": 4.4, "C1b": 3.8, "C1c": 3.7, "C1d": 2.9, "C2a": 9.6, "C2b": 6.2, "C4": 0.36}

# Drawing grid (um): Magic reports a body drawn L - 0.16 long as L
GRID = 0.005

# Tree junction, from an AC run of the tree at 1.22 V
JUNCTION_FF = 0.47

# Comparator input at VREF (tt_027C_1v80, small signal)
COMPARATOR_INPUT_FF = 16

PORTS = [("VOUT", "iopin"), ("TAP", "opin"), ("CODE0", "ipin"), ("CODE1", "ipin"),
         ("CODE2", "ipin"), ("CODE3", "ipin"), ("CODE4", "ipin"), ("VDD", "iopin"),
         ("VSS", "iopin")]


def length_for(ohms):
    return round(round((LENGTH_OFFSET + (ohms - 2 * HEAD_OHM) / BODY_OHM_PER_UM) / GRID) * GRID, 3)


def ohms_for(length):
    return 2 * HEAD_OHM + BODY_OHM_PER_UM * (length - LENGTH_OFFSET)


def poly_area_ff(length):
    return (length + POLY_AREA_EXTENSION) * (UNIT_W - POLY_WIDTH_LOSS) * POLY_AREA_FF


def poly_fringe_ff(length):
    # the kit's model carries the area only, so the fringe is drawn beside each part
    return 2 * (length + POLY_EXTENSION + UNIT_W) * POLY_EDGE_FF


def poly_ff(length):
    return poly_area_ff(length) + poly_fringe_ff(length)


def mim_side(femto):
    return round(math.sqrt(femto / MIM_AREA_FF) - MIM_GROWTH, 2)


def mim_ff(side):
    return MIM_AREA_FF * (side + MIM_GROWTH) ** 2


def design():
    total = TARGET / CURRENT
    step = (REFERENCE / IDEAL_LOW - REFERENCE / IDEAL_HIGH) / (CODES - 1)
    ratio_top = REFERENCE / IDEAL_LOW + step / 2
    ratio_bottom = REFERENCE / IDEAL_HIGH + step / 2

    # Resistor lengths
    trim_l = length_for((ratio_top - ratio_bottom) * total / (CODES - 1))
    upper_l = length_for((1 - ratio_top) * total / UPPER_SEGMENTS)
    lower_l = length_for(ratio_bottom * total / LOWER_SEGMENTS)
    r_upper = UPPER_SEGMENTS * ohms_for(upper_l)
    r_trim = (CODES - 1) * ohms_for(trim_l)
    r_lower = LOWER_SEGMENTS * ohms_for(lower_l)
    r_total = r_upper + r_trim + r_lower
    a0 = (r_trim + r_lower) / r_total
    a31 = r_lower / r_total

    # Grounded charge per volt of step, split by position between the MIM nodes
    bounds = [round(k * (CODES - 1) / TRIM_PIECES) for k in range(TRIM_PIECES + 1)]
    ratio = [a0 - j / (CODES - 1) * (a0 - a31) for j in range(CODES)]
    charge = {b: 0.0 for b in bounds}
    path_nodes = [wire + 6 * JUNCTION_FF for wire in LEVEL_WIRE]
    tree = sum(femto * CODES / 2 ** (level + 1) for level, femto in enumerate(path_nodes))
    for j in range(CODES):
        node = poly_ff(trim_l) + TAP_WIRE + 2 * JUNCTION_FF + tree / CODES
        if j in (0, CODES - 1):
            node -= poly_ff(trim_l) / 2
        for low, high in zip(bounds, bounds[1:]):
            if low <= j <= high:
                x = (j - low) / (high - low)
                share = 0.5 if j in (low, high) and 0 < j < CODES - 1 else 1.0
                charge[low] += share * node * ratio[j] * (1 - x)
                charge[high] += share * node * ratio[j] * x
    charge[0] += (poly_ff(upper_l) / 2 + NODE_WIRE["t0"]) * a0
    charge[CODES - 1] += (poly_ff(lower_l) / 2 + NODE_WIRE["t31"]) * a31
    for bound in bounds[1:-1]:
        charge[bound] += NODE_WIRE[f"t{bound}"] * ratio[bound]

    # MIM across each part, equal R*C with the grounded charge counted, from the
    # bottom up; the drawn coupling across a MIM counts as part of it
    pieces = []
    below = None
    equal = mim_ff(mim_side(TRIM_CAP_FF * TRIM_PIECES))
    for index, (low, high) in reversed(list(enumerate(zip(bounds, bounds[1:])))):
        name = f"C2{'abcd'[index]}"
        drop = ratio[low] - ratio[high]
        needed = equal * drop if below is None else below + charge[high]
        side = mim_side(needed / drop - MIM_WIRE[name])
        pieces.insert(0, (f"t{low}", f"t{high}", side, mim_ff(side)))
        below = (mim_ff(side) + MIM_WIRE[name]) * drop
    c3 = (equal * (ratio[bounds[-2]] - a31) - charge[CODES - 1]) / a31

    # MIM across each upper segment, from t0 up, each node's poly and wire counted
    drop = (1 - a0) / UPPER_SEGMENTS
    needed = below + charge[0]
    upper = []
    for k in range(UPPER_SEGMENTS, 0, -1):
        name = f"C1{'abcdefgh'[k - 1]}"
        side = mim_side(needed / drop - MIM_WIRE[name])
        upper.insert(0, (side, mim_ff(side)))
        node = f"u{k - 1}"
        needed = (mim_ff(side) + MIM_WIRE[name]) * drop
        needed += (poly_ff(upper_l) + NODE_WIRE.get(node, 0)) * (1 - (k - 1) * drop)

    # MIM from VOUT to TAP, so that TAP and the comparator take their charge from it
    path = COMPARATOR_INPUT_FF + OUT_WIRE + 4 * JUNCTION_FF
    middle = (a0 + a31) / 2
    c4 = path * middle / (1 - middle) - MIM_WIRE["C4"]
    return {
        "trim_l": trim_l, "upper_l": upper_l, "lower_l": lower_l,
        "r_total": r_total, "a0": a0, "a31": a31,
        "upper": upper, "lower_side": mim_side(c3),
        "c3": c3, "pieces": pieces, "path": path, "c4_side": mim_side(c4),
    }


class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.labels = 0

    def text(self, body, x, y, size=0.2):
        self.lines.append(f"T {{{body}}} {x} {y} 0 0 {size} {size} {{}}")

    def label(self, x, y, net, right=False):
        self.labels += 1
        flip = 1 if right else 0
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.labels} lab={net}}}")

    def mos(self, kind, name, x, y, width, drain, gate, source, body):
        area = round(width * 0.29, 4)
        perimeter = round(2 * (width + 0.29), 4)
        self.lines.append(
            f"C {{sky130_fd_pr/{kind}_01v8.sym}} {x} {y} 0 0 {{name={name} L={LENGTH} W={width} nf=1 mult=1 "
            f"ad={area} as={area} pd={perimeter} ps={perimeter} nrd=0 nrs=0 sa=0 sb=0 sd=0 "
            f"model={kind}_01v8 spiceprefix=X}}")
        top, bottom = (drain, source) if kind == "nfet" else (source, drain)
        self.label(x + 20, y - 30, top, right=True)
        self.label(x - 20, y, gate)
        self.label(x + 20, y + 30, bottom, right=True)
        self.label(x + 20, y, body, right=True)

    def resistor(self, name, x, y, plus, minus, body, length):
        self.lines.append(
            f"C {{sky130_fd_pr/res_xhigh_po.sym}} {x} {y} 0 0 {{name={name} W={UNIT_W} L={length} "
            f"model=res_xhigh_po spiceprefix=X mult=1}}")
        self.label(x, y - 30, plus, right=True)
        self.label(x, y + 30, minus, right=True)
        self.label(x - 20, y, body)

    def mim(self, name, x, y, top, bottom, side):
        self.lines.append(
            f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} W={side} L={side} MF=1 "
            f"model=cap_mim_m3_1 spiceprefix=X}}")
        self.label(x, y - 30, top, right=True)
        self.label(x, y + 30, bottom, right=True)

    def wire(self, name, x, y, net, femto, fringe=0.0):
        value = f"{femto}f"
        if fringe:
            # poly fringe follows the field oxide corner, as the model's area part does
            scaled = f"{fringe}e-15*sw_fox_poly_cap"
            value = f"'{femto}e-15+{scaled}'" if femto else f"'{scaled}'"
        self.lines.append(f"C {{capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={value}}}")
        self.label(x, y - 30, net, right=True)
        self.label(x, y + 30, "VSS", right=True)

    def coupling(self, name, x, y, top, bottom, femto):
        self.lines.append(f"C {{capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={femto}f}}")
        self.label(x, y - 30, top, right=True)
        self.label(x, y + 30, bottom, right=True)


def string_nodes():
    nodes = ["VOUT"] + [f"u{i}" for i in range(1, UPPER_SEGMENTS)]
    nodes += [f"t{i}" for i in range(CODES)]
    nodes += [f"d{i}" for i in range(1, LOWER_SEGMENTS)] + ["VSS"]
    return nodes


def build(d):
    sheet = Sheet()
    sheet.text("Generated by cells/gen_divider.py, edit the script rather than this file", -400, -700, 0.4)

    # Place the ports in the fixed order
    for index, (port, kind) in enumerate(PORTS):
        sheet.lines.append(f"C {{{kind}.sym}} -400 {-600 + 30 * index} 0 0 {{name=p{index + 1} lab={port}}}")

    # Draw the resistor string
    nodes = string_nodes()
    per_column = 20
    for index in range(len(nodes) - 1):
        x = 1000 + 120 * (index // per_column)
        y = 2000 + 100 * (index % per_column)
        if index < UPPER_SEGMENTS:
            length = d["upper_l"]
        elif index < UPPER_SEGMENTS + CODES - 1:
            length = d["trim_l"]
        else:
            length = d["lower_l"]
        sheet.resistor(f"R{index + 1}", x, y, nodes[index], nodes[index + 1], "VSS", length)
    sheet.text(f"{d['r_total'] / 1e6:.2f} Mohm, 0.5 uA at 5.5 V. The 31 trim steps of {d['trim_l']} um are "
               f"identical, so the taps are evenly spaced. The upper part is {UPPER_SEGMENTS} segments of "
               f"{d['upper_l']} um, each with its own MIM, so that its poly charges within one segment's RC "
               f"rather than through the whole upper part; the lower part is one device of {d['lower_l']} um, "
               f"whose lumps sit at t31 and VSS and are counted in C3", 1000, 1880)
    sheet.text("Code c selects tap c, counted down from the top of the trim section. The ideal code values run "
               f"from {IDEAL_LOW} V to {IDEAL_HIGH} V in 31 equal ratio steps, and each tap sits half an LSB above "
               "its ideal value, so the SAR, which keeps the highest code whose threshold is at or below the "
               "forced 5.5 V, lands on the nearest code", 1000, 1800)

    # Place the MIM across each upper segment
    upper_nodes = string_nodes()[:UPPER_SEGMENTS + 1]
    for index, (side, _) in enumerate(d["upper"]):
        sheet.mim(f"C1{'abcdefgh'[index]}", -400 + 150 * index, -150, upper_nodes[index + 1], upper_nodes[index],
                  side)
    for index, node in enumerate(upper_nodes[1:-1]):
        sheet.wire(f"Cwu{index + 1}", 250 + 120 * index, -150, node, NODE_WIRE[node])
    upper_ff = ", ".join(f"{femto:.0f}" for _, femto in d["upper"])
    sheet.text("A MIM across each upper segment holds its ends, and each is sized from t0 up for the charge below "
               f"it and the poly and wire of its lower node: C1a to C1{'abcdefgh'[UPPER_SEGMENTS - 1]} "
               f"{upper_ff} fF. The bottom plates, which carry the plate's capacitance to the substrate, face "
               "up the string, and C1a's is on VOUT", -400, -260)

    # Place the MIM across the trim section and the lower part
    top, bottom = "t0", f"t{CODES - 1}"
    for index, (upper, lower, side, _) in enumerate(d["pieces"]):
        sheet.mim(f"C2{'abcd'[index]}", -400 + 150 * index, 150, lower, upper, side)
    sheet.mim("C3", -400, 300, bottom, "VSS", d["lower_side"])
    sheet.text("The MIM across the trim section is split at t16, so that no tap lies more than 16 steps from a "
               "held node and the middle taps follow a step within the window. Each piece and C3 keep equal R*C "
               "with the grounded charge counted: the poly lumps, tap wires and tree junctions, split by position "
               f"between the held nodes. C3 {d['c3']:.0f} fF", -100, 150)
    sheet.wire("Cw1", -250, 0, top, NODE_WIRE[top])
    sheet.wire("Cw2", -250, 250, bottom, NODE_WIRE[bottom])
    sheet.text("drawn wiring and MIM bottom plates", -230, 70)

    # Draw the poly fringe of the upper and lower parts at their ends
    upper_half = round(poly_fringe_ff(d["upper_l"]) / 2, 2)
    lower_half = round(poly_fringe_ff(d["lower_l"]) / 2, 2)
    fringe = [("VOUT", upper_half)] + [(node, 2 * upper_half) for node in upper_nodes[1:-1]]
    fringe += [(top, upper_half), (bottom, lower_half)]
    for index, (node, femto) in enumerate(fringe):
        sheet.wire(f"Cf{index + 1}", 250 + 120 * index, 0, node, 0, femto)
    sheet.text("poly fringe of the upper and lower parts, half at each end; the kit's res_xhigh_po model carries "
               "the area capacitance only", 250, 70)

    # Place the MIM that feeds the selected path
    sheet.mim("C4", 650, -150, "VOUT", "TAP", d["c4_side"])
    sheet.text(f"C4 gives TAP the ratio of the middle code against its {d['path']:.0f} fF (comparator input, "
               "wire and junctions), so a step reaches the comparator without charge through the five switches, "
               "which barely conduct at 1.07 V, 1.65 V and -20 C; the other tree nodes are counted on the taps",
               690, -260)

    # Draw the code buffers
    for bit in range(5):
        x = -400 + 250 * bit
        sheet.mos("nfet", f"Mbn{bit}a", x, 500, INV_N_W, f"sel{bit}_n", f"CODE{bit}", "VSS", "VSS")
        sheet.mos("pfet", f"Mbp{bit}a", x, 420, INV_P_W, f"sel{bit}_n", f"CODE{bit}", "VDD", "VDD")
        sheet.mos("nfet", f"Mbn{bit}b", x + 120, 500, INV_N_W, f"sel{bit}", f"sel{bit}_n", "VSS", "VSS")
        sheet.mos("pfet", f"Mbp{bit}b", x + 120, 420, INV_P_W, f"sel{bit}", f"sel{bit}_n", "VDD", "VDD")
        sheet.wire(f"Cs{bit}a", x, 650, f"sel{bit}_n", SELECT_WIRE[bit])
        sheet.wire(f"Cs{bit}b", x + 120, 650, f"sel{bit}", SELECT_WIRE[bit])
    sheet.text("minimum inverters, the select lines only move between decisions", -400, 560)
    sheet.text("wire estimates, the bit 0 lines span all 32 taps", -400, 700)

    # Draw the selection tree
    inputs = [f"t{i}" for i in range(CODES)]
    column = 0
    for level in range(5):
        outputs = ["TAP"] if level == 4 else [f"s{level + 1}_{j}" for j in range(len(inputs) // 2)]
        for j, out in enumerate(outputs):
            for half, net in enumerate(inputs[2 * j:2 * j + 2]):
                on_low, on_high = (f"sel{level}_n", f"sel{level}") if half == 0 else (f"sel{level}", f"sel{level}_n")
                x = 1000 + 260 * column
                name = f"{level + 1}_{2 * j + half}"
                sheet.mos("nfet", f"Mn{name}", x, 1000, PASS_N_W, net, on_low, out, "VSS")
                sheet.mos("pfet", f"Mp{name}", x + 120, 1000, PASS_P_W, net, on_high, out, "VDD")
                column += 1
            femto = OUT_WIRE if level == 4 else LEVEL_WIRE[level]
            sheet.wire(f"Cw{out}", 1000 + 260 * column - 120, 1150, out, femto)
        inputs = outputs
    for i in range(CODES):
        ends = 0.5 if i in (0, CODES - 1) else 1.0
        sheet.wire(f"Cwt{i}", 1000 + 60 * i, 1300, f"t{i}", TAP_WIRE, round(ends * poly_fringe_ff(d["trim_l"]), 2))
    sheet.text(f"transmission gates; the taps near 1.2 V pass through the PMOS, {PASS_P_W} um wide so that five "
               "in series stay near 100 kohm at ss, 1.65 V and -20 C, and the NMOS is minimum, "
               "for the low taps during the rise only", 1000, 880)
    sheet.text("drawn wiring on the tree, and on the tap lines with the trim units' poly fringe; TAP holds the "
               "wiring inside the divider only", 1000, 1360)

    # Draw the wiring of t16 and the coupling across each MIM
    sheet.wire("Cw3", -250, 500, "t16", NODE_WIRE["t16"])
    nets = {name: (top, bottom) for name, top, bottom in zip(
        [f"C1{'abcdefgh'[k]}" for k in range(UPPER_SEGMENTS)], upper_nodes[:-1], upper_nodes[1:])}
    nets |= {f"C2{'abcd'[index]}": (upper, lower) for index, (upper, lower, _, _) in enumerate(d["pieces"])}
    nets["C4"] = ("VOUT", "TAP")
    for index, (name, (upper, lower)) in enumerate(nets.items()):
        sheet.coupling(f"Cx{name[1:]}", -400 + 120 * index, 800, upper, lower, MIM_WIRE[name])
    sheet.text("drawn coupling across each MIM, from its top plate's contact strip and the tracks beside it",
               -400, 880)

    return "\n".join(sheet.lines) + "\n"


def main():
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_name("divider.sch")
    d = design()
    for key, value in d.items():
        print(f"{key} = {value}")
    target.write_text(build(d))
    print(f"wrote {target}")


if __name__ == "__main__":
    main()
