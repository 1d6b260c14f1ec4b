#!/usr/bin/env python3
"""Wire load on every net of a leaf netlist"""

import argparse
import re
import sys

SUPPLIES = {"vdd", "vss", "0"}

# terminal counts of the primitive cards a leaf may hold
TERMINALS = {"n": 4, "m": 4, "r": 2, "c": 2, "l": 2, "d": 2}


def card_nets(card):
    fields = card.split()
    kind = fields[0][0].lower()
    if kind in TERMINALS:
        return fields[1:1 + TERMINALS[kind]]
    if kind == "x":
        nets = []
        for field in fields[1:-1]:
            if "=" in field:
                break
            nets.append(field)
        return nets
    raise ValueError(f"unexpected card in a leaf: {card}")


def add_wire_load(text, load_ff, ground="vss"):
    out = []
    subckt = None
    nets = []
    for line in text.splitlines():
        stripped = line.strip()
        lower = stripped.lower()
        if lower.startswith(".subckt"):
            subckt = stripped.split()[1]
            nets = []
            out.append(line)
            continue
        if lower.startswith(".ends"):
            if subckt is None:
                raise ValueError(".ends without .subckt")
            # add one wire cap per net
            for index, net in enumerate(nets):
                out.append(f"Cwire{index} {net} {ground} '{load_ff}f*cap_scale'")
            subckt = None
            out.append(line)
            continue
        if subckt and stripped and not stripped.startswith(("*", "+", ".")):
            for net in card_nets(stripped):
                if net.lower() not in SUPPLIES and net not in nets:
                    nets.append(net)
        out.append(line)
    if subckt is not None:
        raise ValueError(f"subckt {subckt} is not closed")
    if not any(re.match(r"\s*\.subckt", line, re.I) for line in out):
        raise ValueError("no subckt in the netlist")
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("--ff", type=float, default=0.15, help="load a net, fF")
    args = parser.parse_args()
    with open(args.netlist) as handle:
        text = handle.read()
    sys.stdout.write(add_wire_load(text, args.ff))


if __name__ == "__main__":
    main()
