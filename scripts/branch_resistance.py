#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# branch_resistance.py   Wiring resistance of a bit's branches, from Magic's RC netlist
# ------------------------------------------------------------------------------

import argparse
import re
import sys
from collections import defaultdict

import numpy as np

# (name, net, from, to): each piece runs on one net from the port or from a group of
# devices to another. A group is the model and size that Magic writes (a FET's finger
# width, a resistor's length) and another net that its devices touch.
PI_PIECES = (
    ("Ms in",        "in",           "port",                                  ("nfet_01v8:{series}", "out")),
    ("Ms out",       "out",          ("nfet_01v8:{series}", "in"),            "port"),
    ("R1 in",        "in",           "port",                                  ("res_high_po_5p73:{r1}", "r1_end")),
    ("R1 to Mt",     "r1_end",       ("res_high_po_5p73:{r1}", "in"),         ("nfet_01v8:{track}", "out")),
    ("Mt out",       "out",          ("nfet_01v8:{track}", "r1_end"),         "port"),
    ("R2 in",        "in",           "port",                                  ("res_high_po_5p73:{r2}", "shunt_in_arm")),
    ("R2 to Mp1",    "shunt_in_arm", ("res_high_po_5p73:{r2}", "in"),         ("nfet_01v8:{shunt}", "shunt_in_mid")),
    ("Mp1 to Mp2",   "shunt_in_mid", ("nfet_01v8:{shunt}", "shunt_in_arm"),   ("nfet_01v8:{shunt}", "vss")),
    ("Mp2 to vss",   "vss",          ("nfet_01v8:{shunt}", "shunt_in_mid"),   "port"),
)


class BranchError(Exception):
    """A netlist that the branches can't be found in."""


def number(word):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([a-z]*)", word.lower())
    scale = {"": 1, "m": 1e-3, "u": 1e-6, "k": 1e3, "meg": 1e6}
    if not match or match[2] not in scale:
        raise BranchError(f"cannot read {word}")
    return float(match[1]) * scale[match[2]]


def read(path):
    """(resistors [(a, b, ohms)], devices [(group, nodes)]), with nodes named NET__PIECE."""
    resistors, devices = [], []
    for line in open(path):
        words = line.split()
        if not words or words[0].startswith(("*", ".")):
            continue
        if words[0].startswith("Rw"):
            resistors.append((words[1], words[2], number(words[3])))
        elif words[0][0] in "Xx":
            values = dict(word.split("=", 1) for word in words if "=" in word)
            nodes = [word for word in words[1:] if "=" not in word]
            model = nodes.pop().replace("sky130_fd_pr__", "")
            size = values.get("w") if model.startswith("nfet") else values.get("l")
            devices.append((f"{model}:{number(size):g}", nodes))
    return resistors, devices


def net_of(node):
    return node.split("__")[0]


def resistance(resistors, first, second):
    """Resistance between two sets of nodes, each set shorted into one node."""
    index = {node: 0 for node in first}
    for node in second:
        if node in index:
            raise BranchError(f"{node} is at both ends")
        index[node] = 1
    count = 2
    for a, b, _ in resistors:
        for node in (a, b):
            if node not in index:
                index[node] = count
                count += 1
    laplacian = np.zeros((count, count))
    for a, b, ohms in resistors:
        i, j = index[a], index[b]
        if i != j:
            conductance = 1.0 / ohms
            laplacian[i, i] += conductance
            laplacian[j, j] += conductance
            laplacian[i, j] -= conductance
            laplacian[j, i] -= conductance

    # the second end is ground, and 1 A goes into the first
    kept = [n for n in range(count) if n != 1]
    current = np.zeros(len(kept))
    current[0] = 1.0
    return np.linalg.lstsq(laplacian[np.ix_(kept, kept)], current, rcond=None)[0][0]


def ends(net, where, devices, sizes):
    if where == "port":
        return {net}
    group, other = where[0].format(**sizes), where[1]
    found = {node for kind, nodes in devices if kind == group and other in map(net_of, nodes)
             for node in nodes if net_of(node) == net}
    if not found:
        raise BranchError(f"no {group} between {net} and {other}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wiring resistance of each branch of a pi bit.")
    parser.add_argument("netlist", help="netlist from 'signoff extract' with parasitics = \"rc\"")
    parser.add_argument("--series", required=True, help="finger width of Ms, as Magic writes it (um)")
    parser.add_argument("--track", required=True, help="finger width of Mt (um)")
    parser.add_argument("--shunt", required=True, help="finger width of the shunt FETs (um)")
    parser.add_argument("--r1", required=True, help="unit length of R1, as Magic writes it (um)")
    parser.add_argument("--r2", required=True, help="unit length of R2 (um)")
    args = parser.parse_args(argv)
    sizes = {key: f"{float(getattr(args, key)):g}" for key in ("series", "track", "shunt", "r1", "r2")}
    try:
        resistors, devices = read(args.netlist)
        by_net = defaultdict(list)
        for a, b, ohms in resistors:
            if net_of(a) != net_of(b):
                raise BranchError(f"a wire joins {a} and {b}")
            by_net[net_of(a)].append((a, b, ohms))
        for name, net, start, stop in PI_PIECES:
            first, second = ends(net, start, devices, sizes), ends(net, stop, devices, sizes)
            ohms = resistance(by_net[net], first, second) if by_net[net] else 0.0
            print(f"{name:12s} {net:14s} ohms = {ohms:.4f}")
    except (OSError, BranchError) as error:
        print(f"branch_resistance.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
