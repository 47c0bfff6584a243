#!/usr/bin/env python3
"""Regulation timing cell generator

Types out the clockgen, gate and comparator schematics and symbols. Run it from
the project root after a change of sizes: python3 cells/gen_timing.py
"""
import sys
from pathlib import Path

HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"


class Sheet:
    def __init__(self, name, ports):
        self.name = name
        self.ports = ports  # list of (name, dir)
        self.lines = []
        self.count = {"M": 0, "C": 0, "R": 0, "p": 0}
        self.slot = 0
        self.columns = 8

    def place(self):
        x = (self.slot % self.columns) * 260
        y = (self.slot // self.columns) * 200 + 200
        self.slot += 1
        return x, y

    def pin(self, x, y, net, flip):
        self.count["p"] += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.count['p']} lab={net}}}")

    def mos(self, kind, d, g, s, w, l, reason):
        self.count["M"] += 1
        name = f"M{self.count['M']}"
        x, y = self.place()
        area = round(w * 0.29, 4)
        perim = round(2 * (w + 0.29), 4)
        model = "nfet_01v8" if kind == "n" else "pfet_01v8"
        self.lines.append(
            f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} L={l} W={w} nf=1 mult=1 "
            f"ad={area} as={area} pd={perim} ps={perim} nrd=0 nrs=0 sa=0 sb=0 sd=0 "
            f"model={model} spiceprefix=X}}")
        body = "VSS" if kind == "n" else "VDD"
        top, bottom = (d, s) if kind == "n" else (s, d)
        self.pin(x - 20, y, g, 0)
        self.pin(x + 20, y - 30, top, 1)
        self.pin(x + 20, y + 30, bottom, 1)
        self.pin(x + 20, y, body, 1)
        self.text(x + 40, y + 40, reason)
        return name

    def text(self, x, y, words):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 0.14 0.14 {{}}")

    def wire(self, net, value="2f"):
        self.count["C"] += 1
        x, y = self.place()
        self.lines.append(f"C {{capa.sym}} {x} {y} 0 0 {{name=C{self.count['C']} m=1 value={value}}}")
        self.pin(x, y - 30, net, 1)
        self.pin(x, y + 30, "VSS", 1)
        self.text(x + 30, y - 10, "wire estimate")

    def mim(self, top, bottom, w, l, reason):
        self.count["C"] += 1
        x, y = self.place()
        self.lines.append(
            f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 "
            f"{{name=C{self.count['C']} model=cap_mim_m3_1 W={w} L={l} MF=1 spiceprefix=X}}")
        self.pin(x, y - 30, top, 1)
        self.pin(x, y + 30, bottom, 1)
        self.text(x + 40, y + 40, reason)

    def res(self, plus, minus, w, l, reason):
        self.count["R"] += 1
        x, y = self.place()
        self.lines.append(
            f"C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 "
            f"{{name=R{self.count['R']} W={w} L={l} model=res_high_po spiceprefix=X mult=1}}")
        self.pin(x, y - 30, plus, 1)
        self.pin(x, y + 30, minus, 1)
        self.pin(x - 20, y, "VSS", 0)
        self.text(x + 40, y + 40, reason)

    # static gates
    def inv(self, a, y, wn=0.42, wp=0.84, l=0.15, reason="minimum inverter"):
        self.mos("n", y, a, "VSS", wn, l, reason)
        self.mos("p", y, a, "VDD", wp, l, reason)

    def nand(self, inputs, y, wn=0.42, wp=0.84, reason="minimum gate"):
        chain = [y] + [f"{y}_s{i}" for i in range(1, len(inputs))] + ["VSS"]
        for i, a in enumerate(inputs):
            self.mos("n", chain[i], a, chain[i + 1], wn, 0.15, reason)
            self.mos("p", y, a, "VDD", wp, 0.15, reason)

    def nor(self, inputs, y, wn=0.42, wp=0.84, reason="minimum gate"):
        chain = ["VDD"] + [f"{y}_s{i}" for i in range(1, len(inputs))] + [y]
        for i, a in enumerate(inputs):
            self.mos("p", chain[i + 1], a, chain[i], wp, 0.15, reason)
            self.mos("n", y, a, "VSS", wn, 0.15, reason)

    def tgate(self, a, b, on, off, reason="minimum transmission gate"):
        self.mos("n", a, on, b, 0.42, 0.15, reason)
        self.mos("p", b, off, a, 0.42, 0.15, reason)

    def flop(self, prefix, d, q, qb, clock, clockb, reset, kind):
        """Static master-slave flop; kind 'clear' takes active-low reset, 'set' active-high."""
        m1, m2, mf, s1, sf = (f"{prefix}_{n}" for n in ("m1", "m2", "mf", "s1", "sf"))
        why = "static flop, minimum devices"
        self.tgate(d, m1, clockb, clock, why)
        if kind == "plain":
            self.inv(m1, m2, reason=why)
        elif kind == "clear":
            self.nand([m1, reset], m2, reason=why)
        else:
            self.nor([m1, reset], m2, wp=1.26, reason=why + ", stacked pull-up widened")
        self.inv(m2, mf, reason=why)
        self.tgate(mf, m1, clock, clockb, why)
        self.tgate(m2, s1, clock, clockb, why)
        self.inv(s1, q, wn=0.84 if q in ("GA", "GB") else 0.42,
                 wp=1.68 if q in ("GA", "GB") else 0.84,
                 reason="drives clockgen and its wire" if q in ("GA", "GB") else why)
        if kind == "plain":
            self.inv(q, sf, reason=why)
        elif kind == "clear":
            self.nand([q, reset], sf, reason=why)
        else:
            self.nor([q, reset], sf, wp=1.26, reason=why + ", stacked pull-up widened")
        self.tgate(sf, s1, clockb, clock, why)
        self.inv(q, qb, reason=why)
        for net in (m1, s1):
            self.wire(net, "1f")

    def write(self, folder):
        body = [HEADER.rstrip("\n"), "T {Generated by cells/gen_timing.py, do not edit by hand} -400 -80 0 0 0.2 0.2 {}"]
        for i, (port, direction) in enumerate(self.ports):
            sym = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}[direction]
            body.append(f"C {{{sym}}} -400 {i * 40} 0 0 {{name=P{i} lab={port}}}")
        body += self.lines
        (folder / f"{self.name}.sch").write_text("\n".join(body) + "\n")
        write_symbol(folder, self.name, self.ports)


def write_symbol(folder, name, ports):
    inputs = [p for p in ports if p[1] == "in"]
    others = [p for p in ports if p[1] != "in"]
    rows = max(len(inputs), len(others))
    height = rows * 20 + 20
    lines = [
        "v {xschem version=3.4.5 file_version=1.2}",
        "G {}",
        f'K {{type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}}',
        "V {}", "S {}", "E {}",
        f"B 4 -80 -10 80 {height - 10} {{}}",
        f"T {{{name}}} -30 -30 0 0 0.3 0.3 {{}}",
        "T {@name} -30 -50 0 0 0.2 0.2 {}",
    ]
    for i, (port, direction) in enumerate(inputs):
        y = i * 20 + 10
        lines.append(f"L 4 -100 {y} -80 {y} {{}}")
        lines.append(f"B 5 -102.5 {y - 2.5} -97.5 {y + 2.5} {{name={port} dir={direction}}}")
        lines.append(f"T {{{port}}} -75 {y - 6} 0 0 0.15 0.15 {{}}")
    for i, (port, direction) in enumerate(others):
        y = i * 20 + 10
        lines.append(f"L 4 80 {y} 100 {y} {{}}")
        lines.append(f"B 5 97.5 {y - 2.5} 102.5 {y + 2.5} {{name={port} dir={direction}}}")
        lines.append(f"T {{{port}}} 75 {y - 6} 0 1 0.15 0.15 {{}}")
    (folder / f"{name}.sym").write_text("\n".join(lines) + "\n")


def comparator():
    s = Sheet("comparator", [("STROBE", "in"), ("INP", "in"), ("INN", "in"),
                             ("CMP", "out"), ("VDD", "inout"), ("VSS", "inout")])
    s.inv("STROBE", "strobe_b", reason="small STROBE load")
    s.inv("strobe_b", "clock", wn=1, wp=2, reason="drives tail and four reset devices in under 0.3 ns")
    s.mos("n", "tail", "clock", "VSS", 0.42, 1.0, "long tail, slows the integration so the decision builds over about a nanosecond")
    s.mos("n", "dp", "INP", "tail", 3, 0.4, "input pair, area for a mismatch offset near 6 mV against its kick")
    s.mos("n", "dn", "reference", "tail", 3, 0.4, "input pair, matched to the INP device")
    s.text(-400, -140, "INN reaches its input device through a copy of the divider's five-level tap tree, and both "
           "inputs carry the same MIM, so the strobe kicks both sides alike and the kick does not become offset")
    path = ["INN"] + [f"replica{level}" for level in range(1, 5)] + ["reference"]
    for level in range(5):
        s.mos("n", path[level + 1], "VDD", path[level], 0.42, 0.15, "copy of a tree switch, always on")
        s.mos("p", path[level], "VSS", path[level + 1], 1.0, 0.15, "copy of a tree switch, always on")
    for net, femto in zip(path[1:], ("2f", "3f", "4f", "5f", "10f")):
        s.wire(net, femto)
    s.mim("INP", "VSS", 8.7, 8.7, "150 fF, holds the tap against the strobe kick and still lets it follow a step")
    s.mim("reference", "VSS", 8.7, 8.7, "150 fF, matches the INP side")
    s.mos("n", "xa", "xb", "dp", 1, 0.15, "regeneration")
    s.mos("n", "xb", "xa", "dn", 1, 0.15, "regeneration")
    s.mos("p", "xa", "xb", "VDD", 1, 0.15, "regeneration, pulls the winning side back up")
    s.mos("p", "xb", "xa", "VDD", 1, 0.15, "regeneration")
    for net in ("xa", "xb"):
        s.mos("p", net, "clock", "VDD", 0.5, 0.15, "output reset")
    for net in ("dp", "dn"):
        s.mos("p", net, "clock", "VDD", 0.42, 0.15, "inner reset, avoids memory of the last decision")
    s.text(-400, -80, "Buffers keep the latch state off the regeneration nodes, which would otherwise give several mV of hysteresis")
    s.text(-400, -110, "Both StrongARM outputs low or midway (unresolved) drive both NOR inputs high, so CMP reads above")
    s.inv("xa", "set_above", reason="isolates xa from the latch state")
    s.inv("xb", "set_below", reason="isolates xb from the latch state")
    s.text(-400, -170, "The latch is preset to above while the strobe is high and neither StrongARM output has fallen, "
           "so a decision that resolves after the gate samples reads as above and skips, never as the last cycle's value")
    s.nand(["clock", "xa", "xb"], "preset_b", reason="minimum gate, detects an unresolved evaluation")
    s.inv("preset_b", "preset", reason="minimum inverter")
    s.nor(["set_below", "below_q"], "above_q", reason="SR latch")
    s.nor(["set_above", "above_q", "preset"], "below_q", wp=1.26, reason="SR latch with preset, stack of three")
    s.inv("above_q", "dummy_b", reason="dummy load, balances the latch")
    s.inv("below_q", "CMP", wn=0.84, wp=1.68, reason="drives the gate and the pin")
    for net in ("xa", "xb", "dp", "dn"):
        s.wire(net, "1f")
    s.wire("tail", "2f")
    s.wire("clock", "3f")
    s.wire("above_q", "1f")
    s.wire("below_q", "1f")
    return s


def clockgen(r1, c1, r2, c2):
    s = Sheet("clockgen", [("CLK", "in"), ("G", "in"), ("PHI1", "out"), ("PHI2", "out"),
                           ("VDD", "inout"), ("VSS", "inout")])
    s.inv("CLK", "clock_b", reason="small CLK load")
    s.inv("clock_b", "clock", reason="minimum inverter")
    s.inv("G", "enable_b", reason="small G load")
    s.text(-400, -80, "G enters before the delay, so PHI1 always starts a full delay after G rises and an idle branch never charges its delay capacitors")

    for phase, other, start, rvalue, cvalue, why in (
            ("1", "2", "clock_b", r1, c1, "PHI1 waits for the decision"),
            ("2", "1", "clock", r2, c2, "non-overlap")):
        ready = f"ready{phase}"
        s.nor([start, f"PHI{other}", "enable_b"], ready, wp=1.26, reason="waits for the other phase low, stack of three")
        s.inv(ready, f"{ready}_b", reason="minimum inverter")
        s.mos("p", f"ramp{phase}_top", f"{ready}_b", "VDD", 0.42, 0.15, "charges the delay through the resistor")
        s.res(f"ramp{phase}_top", f"ramp{phase}", 0.35, rvalue, f"{why}, RC counters the logic speed across corners, high_po because the xhigh_po model diverges here")
        s.mim(f"ramp{phase}", "VSS", cvalue, cvalue, f"{why}, delay capacitor")
        s.mos("n", f"ramp{phase}", f"{ready}_b", "VSS", 0.84, 0.15, "clears the delay capacitor at once")
        s.inv(f"ramp{phase}", f"late{phase}_b", wn=0.42, wp=0.42, l=0.5,
              reason="long channel limits crowbar current on the slow ramp")
        s.inv(f"late{phase}_b", f"late{phase}", reason="minimum inverter")
        s.nand([ready, f"late{phase}"], f"phase{phase}_b", wn=0.84, wp=0.84, reason="fast fall of the phase with its ready")
        s.inv(f"phase{phase}_b", f"PHI{phase}", wn=1, wp=2, reason="drives 50 fF of driver input in under 1 ns")
        for net in (ready, f"ramp{phase}", f"late{phase}", f"phase{phase}_b"):
            s.wire(net, "1f")
    s.wire("clock", "2f")
    s.wire("clock_b", "2f")
    return s


def gate():
    s = Sheet("gate", [("CLK", "in"), ("EN", "in"), ("TRIM_MODE", "in"), ("CMP", "in"),
                       ("GA", "out"), ("GB", "out"), ("STROBE", "out"), ("VDD", "inout"), ("VSS", "inout")])

    slow = dict(wn=0.42, wp=0.42, l=1, reason="long channel delay stage")
    s.inv("CLK", "clock_b", reason="small CLK load")
    s.inv("clock_b", "delay1", **slow)
    s.inv("delay1", "delay2", **slow)
    s.inv("delay2", "strobe_i", reason="sharpens the slow edge")
    s.inv("strobe_i", "strobe_b", reason="minimum inverter")
    s.inv("strobe_b", "STROBE", wn=0.84, wp=1.68, reason="drives the comparator input and its wire")
    s.inv("strobe_i", "delay3", **slow)
    s.inv("delay3", "delay4", **slow)
    s.inv("delay4", "delay5", **slow)
    s.inv("delay5", "delay6", **slow)
    s.inv("delay6", "delay7", **slow)
    s.inv("delay7", "delay8", **slow)
    s.inv("delay8", "delay9", **slow)
    s.inv("delay9", "delay10", **slow)
    s.inv("delay10", "sample_b", reason="sharpens the slow edge")
    s.text(-400, -140, "The sample edge trails STROBE by eight slow stages, so the comparator's long-tail "
           "decision has settled, and still lands before PHI1 can start")
    s.inv("sample_b", "sample", wn=1, wp=2, reason="clocks six flops")
    s.inv("sample", "sample_n", wn=1, wp=2, reason="clocks six flops")
    for net in ("delay1", "delay2", "delay3", "delay4", "delay5", "delay6", "delay7", "delay8", "delay9",
                "delay10"):
        s.wire(net, "2f")
    s.wire("sample", "4f")
    s.wire("sample_n", "4f")

    s.inv("EN", "reset", wn=0.84, wp=1.68, reason="drives the set inputs of three flops")
    s.inv("reset", "reset_n", wn=0.84, wp=1.68, reason="drives three flops and two gates")
    s.inv("TRIM_MODE", "trim_b", reason="minimum inverter")
    s.inv("CMP", "below", reason="minimum inverter")
    s.wire("reset", "3f")
    s.wire("reset_n", "3f")

    s.nand(["t3_b", "toggle"], "allow_a", reason="minimum gate")
    s.nand(["t3_b", "toggle_b"], "allow_b", reason="minimum gate")
    s.nand(["reset_n", "trim_b", "below", "allow_a"], "next_a_b", wn=0.84, reason="stack of four, wider pull-down")
    s.inv("next_a_b", "next_a", reason="minimum inverter")
    s.nand(["reset_n", "trim_b", "below", "allow_b"], "next_b_b", wn=0.84, reason="stack of four, wider pull-down")
    s.inv("next_b_b", "next_b", reason="minimum inverter")
    s.nor(["CMP", "t1_b"], "next_t2", reason="minimum gate")
    s.nor(["CMP", "t2_b"], "next_t3", reason="minimum gate")
    s.nor(["CMP", "t3", "TRIM_MODE"], "single", wp=1.26, reason="stack of three, wider pull-up")
    s.nand(["toggle", "single"], "x1", reason="xor from nand gates")
    s.nand(["toggle", "x1"], "x2", reason="xor from nand gates")
    s.nand(["single", "x1"], "x3", reason="xor from nand gates")
    s.nand(["x2", "x3"], "next_toggle", reason="xor from nand gates")

    s.flop("fa", "next_a", "GA", "ga_b", "sample", "sample_n", None, "plain")
    s.flop("fb", "next_b", "GB", "gb_b", "sample", "sample_n", None, "plain")
    s.flop("f1", "below", "t1", "t1_b", "sample", "sample_n", "reset", "set")
    s.flop("f2", "next_t2", "t2", "t2_b", "sample", "sample_n", "reset", "set")
    s.flop("f3", "next_t3", "t3", "t3_b", "sample", "sample_n", "reset", "set")
    s.flop("ft", "next_toggle", "toggle", "toggle_b", "sample", "sample_n", "reset_n", "clear")
    s.wire("GA", "5f")
    s.wire("GB", "5f")
    s.wire("STROBE", "5f")
    return s


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("cells")
    r1, c1, r2, c2 = (float(v) for v in sys.argv[2:6]) if len(sys.argv) > 5 else (170.0, 7.0, 74.0, 5.0)
    for sheet in (comparator(), clockgen(r1, c1, r2, c2), gate()):
        sheet.write(folder)
        print(f"wrote {sheet.name}")


if __name__ == "__main__":
    main()
