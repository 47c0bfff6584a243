#!/usr/bin/env python3
"""Poly fringe of the divider's resistors, added to its extraction."""

import re
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "cells"))
from gen_divider import poly_fringe_ff  # noqa: E402

# The kit scales the fringe with sw_fox_poly_cap, 1.19 at cap_high, and an
# extraction that signoff accepts holds numbers only. The fringe is taken at
# ff_085C_1v95's value, because there VOUT rises fastest and a string short
# of fringe lets the tap lead VOUT, so the loop decided above 60 mV early
# and VOUT crept up for 6 us after the start-up at the nominal value.
CORNER_SCALE = 1.19

RESISTOR = re.compile(r"^X\S*\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__res_xhigh_po\w*\s.*\bl=([\d.eE+-]+)", re.I)


def fringe(netlist):
    """Each net's share of the resistor bodies' fringe in fF, half a body at each end."""
    shares = defaultdict(float)
    for line in netlist.splitlines():
        match = RESISTOR.match(line)
        if match:
            length = float(match[3])
            length = length * 1e6 if length < 1e-3 else length
            for net in match[1], match[2]:
                shares[net] += CORNER_SCALE * poly_fringe_ff(length) / 2
    return shares


def with_fringe(netlist, ground="VSS"):
    shares = fringe(netlist)
    if not shares:
        raise SystemExit("poly_fringe: no res_xhigh_po in the extraction")
    if ".ends" not in netlist:
        raise SystemExit("poly_fringe: the extraction has no .ends")
    nets = sorted(net for net in shares if net != ground)
    lines = [f"Cfringe{index} {net} {ground} {shares[net]:.4g}f" for index, net in enumerate(nets)]
    head, end = netlist.rsplit(".ends", 1)
    return head + "* poly fringe of the resistor bodies, added by layout/poly_fringe.py\n" + \
        "\n".join(lines) + "\n.ends" + end, shares


def main():
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    text, shares = with_fringe(source.read_text())
    target.write_text(text)
    total = sum(femto for net, femto in shares.items() if net != "VSS")
    print(f"poly fringe: {len(shares)} nets, {total:.1f} fF on the string's nets")
    print(f"wrote {target}")


if __name__ == "__main__":
    main()
