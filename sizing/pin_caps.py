#!/usr/bin/env python3
# Ladder node capacitors against the drawn cell's pin capacitance

import argparse
import collections
import math
import pathlib
import re
import sys

# cells on each ladder node, a side: outputs (with their sense pin) and inputs
NODES = {"node1": (4, 2), "node2": (2, 2), "node3": (2, 2)}

# node capacitors a side before the cell was drawn: pF, MIM side in um
BEFORE = {"node1": (4.79, 48.6), "node2": (0.83, 20.2), "node3": (4.09, 44.9)}


def couplings(path):
    """Each net's capacitance to every other net of the extracted cell, in F."""
    if not pathlib.Path(path).is_file():
        sys.exit(f"pin_caps: no extracted netlist {path}; run signoff run signoff/gm_cell.toml first")
    text = pathlib.Path(path).read_text()
    found = collections.defaultdict(collections.Counter)
    for a, b, value in re.findall(r"^C\S+ (\S+) (\S+) (\S+)", text, re.M):
        farads = float(value)
        found[a][b] += farads
        found[b][a] += farads
    if not found:
        sys.exit(f"pin_caps: {path} holds no capacitors")
    return found


def pin(found, net, opposite, same_node=(), signal=()):
    """Differential-mode capacitance a side: the opposite pin counts twice, the
    pins of the same node and the cell's own signal nets not at all."""
    total = 0.0
    for other, farads in found[net].items():
        if other == opposite:
            total += 2 * farads
        elif other not in same_node and other not in signal:
            total += farads
    return total


def main():
    parser = argparse.ArgumentParser(description="ladder node capacitors less the drawn cell's pin capacitance")
    parser.add_argument("netlist", nargs="?", default="build/signoff/gm_cell/netlists/lwt_gm.spice")
    args = parser.parse_args()
    found = couplings(args.netlist)
    for net in ("outp", "outn", "cmsp", "cmsn", "inp", "inn"):
        if net not in found:
            sys.exit(f"pin_caps: {args.netlist} has no net {net}")

    # a side, averaged over the two sides
    out = (pin(found, "outp", "outn", ("cmsp",)) + pin(found, "cmsp", "cmsn", ("outp",))
           + pin(found, "outn", "outp", ("cmsn",)) + pin(found, "cmsn", "cmsp", ("outn",))) / 2
    into = (pin(found, "inp", "inn", signal=("g1", "g2")) + pin(found, "inn", "inp", signal=("g1", "g2"))) / 2
    print(f"output pins (outp with cmsp) {out * 1e15:.0f} fF a side, input pin {into * 1e15:.0f} fF a side")

    print("node   before pF  pins pF  MIM pF  MIM side um")
    for node, (outputs, inputs) in NODES.items():
        before, side = BEFORE[node]
        pins = (outputs * out + inputs * into) * 1e12
        after = before - pins
        if after <= 0:
            sys.exit(f"pin_caps: the pins alone exceed {node}'s {before} pF")
        print(f"{node}  {before:8.2f}  {pins:7.2f}  {after:6.2f}  {side * math.sqrt(after / before):10.1f}")


if __name__ == "__main__":
    main()
