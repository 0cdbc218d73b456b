#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# branch_resistance.py   Wiring resistance of a drawn bit, into its netlist
# ------------------------------------------------------------------------------

import argparse
import itertools
import re
import sys
from collections import defaultdict

import numpy as np

from spice_lines import logical_lines

# Terminals that carry RF current: a FET's drain and source, both ends of a
# bank resistor or MIM. Gates, bodies and the 0.35 um gate and body resistors
# sit on the star's centre.
RF_TERMINALS = {"nfet_01v8": (0, 2), "res_high_po": (0, 1), "cap_mim_m3_1": (0, 1)}
NARROW = ("_0p35", "w=0.35")


class BranchError(Exception):
    """A netlist that the branches can't be found in."""


def number(word):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumk]?)", word.lower())
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    if not match:
        raise BranchError(f"cannot read the value {word}")
    return float(match[1]) * scale[match[2]]


def family(words):
    """The RF device kind of an instance line's words, or None."""
    nodes = [word for word in words[1:] if "=" not in word]
    if not nodes:
        return None
    name = nodes[-1].lower().replace("sky130_fd_pr__", "")
    if any(mark in word.lower() for word in words for mark in NARROW):
        return None
    for kind in RF_TERMINALS:
        if name.startswith(kind):
            return kind
    return None


def words_of(line):
    return re.findall(r"\S*'[^']*'|\S+", line)


def net_of(node):
    return node.split("__")[0].lower()


# ------------------------------------------------------------------------------
# Extracted netlist
# ------------------------------------------------------------------------------

def read_extracted(path):
    """(ports, wires {net: [(a, b, ohms)]}, terminals {(kind, rf nets): {net: nodes}})."""
    ports, wires = [], defaultdict(list)
    terminals = defaultdict(lambda: defaultdict(set))
    for line in logical_lines(path):
        words = words_of(line)
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            ports = [word.lower() for word in words[2:]]
        elif words[0].startswith("Rw"):
            a, b = words[1], words[2]
            if net_of(a) != net_of(b):
                raise BranchError(f"a wire joins {a} and {b}")
            wires[net_of(a)].append((a, b, number(words[3])))
        elif words[0][0] in "Xx":
            kind = family(words)
            if kind is None:
                continue
            nodes = [word for word in words[1:] if "=" not in word]
            rf = [nodes[i] for i in RF_TERMINALS[kind]]
            key = (kind, frozenset(net_of(node) for node in rf))
            for node in rf:
                terminals[key][net_of(node)].add(node)
    if not ports:
        raise BranchError(f"{path}: no .subckt line")
    return ports, wires, terminals


def resistance(wires, first, second):
    """Resistance between two sets of nodes of one net, each set shorted into one node."""
    index = {node: 0 for node in first}
    for node in second:
        if node in index:
            raise BranchError(f"{node} is at both ends")
        index[node] = 1
    count = 2
    for a, b, _ in wires:
        for node in (a, b):
            if node not in index:
                index[node] = count
                count += 1
    laplacian = np.zeros((count, count))
    for a, b, ohms in wires:
        i, j = index[a], index[b]
        if i != j:
            laplacian[[i, j], [i, j]] += 1.0 / ohms
            laplacian[i, j] -= 1.0 / ohms
            laplacian[j, i] -= 1.0 / ohms
    kept = [n for n in range(count) if n != 1]
    current = np.zeros(len(kept))
    current[0] = 1.0
    solution, _, rank, _ = np.linalg.lstsq(laplacian[np.ix_(kept, kept)], current, rcond=None)
    if rank < len(kept):
        raise BranchError(f"the wires of {net_of(next(iter(first)))} do not join "
                          f"{sorted(first)[:2]} to {sorted(second)[:2]}")
    return solution[0]


def star(pairs, count):
    """Resistance of each arm of the star that best fits the pairwise resistances."""
    if count == 1:
        return [0.0]
    rows, values = [], []
    for (i, j), ohms in pairs.items():
        row = np.zeros(count)
        row[[i, j]] = 1.0
        rows.append(row)
        values.append(ohms)
    arms = np.linalg.lstsq(np.array(rows), np.array(values), rcond=None)[0]
    return [max(0.0, arm) for arm in arms]


def arms(ports, wires, terminals):
    """{net: {group or 'port': ohms}} for every net with wires and two or more RF terminals."""
    found = {}
    for net, pieces in wires.items():
        ends = {key: nodes[net] for key, nodes in terminals.items() if net in nodes}
        if net in ports:
            port_nodes = {node for a, b, _ in pieces for node in (a, b) if node.lower() == net}
            if not port_nodes:
                raise BranchError(f"port {net} has no node of its own in the wires")
            ends["port"] = port_nodes
        if len(ends) < 2:
            continue
        names = list(ends)
        pairs = {(i, j): resistance(pieces, ends[names[i]], ends[names[j]])
                 for i, j in itertools.combinations(range(len(names)), 2)}
        found[net] = dict(zip(names, star(pairs, len(names))))
    return found


# ------------------------------------------------------------------------------
# Simulation netlist
# ------------------------------------------------------------------------------

def insert(path, found, out):
    """The simulation netlist with a wiring resistor in series with each RF terminal."""
    added, text, used = [], [], set()
    for line in logical_lines(path):
        words = words_of(line)
        if words and words[0][0] in "Xx":
            kind = family(words)
            nodes = [word for word in words[1:] if "=" not in word]
            for position in range(len(nodes) - 1):
                net = nodes[position].lower()
                if net not in found:
                    continue
                words[1 + position] = f"{net}_star"
                if kind is None or position not in RF_TERMINALS[kind]:
                    continue
                key = (kind, frozenset(nodes[i].lower() for i in RF_TERMINALS[kind]))
                if key in found[net]:
                    used.add((net, key))
                    inner = f"{net}_{words[0].lower().replace('[', '_').replace(']', '')}"
                    words[1 + position] = inner
                    added.append(f"rwire_{inner} {net}_star {inner} {found[net][key]:.4g}")
            line = " ".join(words)
        elif words and words[0][0] in "Cc" and len(words) > 2:
            words[1:3] = [f"{word.lower()}_star" if word.lower() in found else word for word in words[1:3]]
            line = " ".join(words)
        elif words and words[0].lower() == ".ends":
            for net, groups in found.items():
                if "port" in groups:
                    added.append(f"rwire_{net}_port {net} {net}_star {max(groups['port'], 1e-3):.4g}")
                    used.add((net, "port"))
            text += added
        text.append(line)
    missing = [(net, key) for net, groups in found.items() for key in groups if (net, key) not in used]
    if missing:
        raise BranchError(f"{path}: no terminal for {missing[:3]} of the drawing")
    with open(out, "w") as handle:
        handle.write("\n".join(text) + "\n")
    return added


def main(argv=None):
    parser = argparse.ArgumentParser(description="Put a drawn bit's wiring resistance into its netlist.")
    parser.add_argument("extracted", help="netlist from 'signoff extract' with parasitics = \"rc\"")
    parser.add_argument("schematic", help="the bit's simulation netlist")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        found = arms(*read_extracted(args.extracted))
        if not found:
            raise BranchError(f"{args.extracted}: no net with wires between RF terminals")
        insert(args.schematic, found, args.output)
    except (OSError, BranchError) as error:
        print(f"branch_resistance.py: {error}", file=sys.stderr)
        return 1
    for net, groups in sorted(found.items()):
        for key, ohms in groups.items():
            name = "port" if key == "port" else f"{key[0]} to {'/'.join(sorted(key[1] - {net})) or net}"
            print(f"{net:16s} {name:40s} {ohms:8.3f} ohm")
    return 0


if __name__ == "__main__":
    sys.exit(main())
