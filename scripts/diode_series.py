#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# diode_series.py   altermod lines for every simulated well diode
# ------------------------------------------------------------------------------

"""Write the ngspice lines that give every pw2dn diode of the simulated
netlist the series resistance that its model intends.

The kit's pw2dn model has rs = 900e-12, which ngspice divides by the instance
area given in square microns, so each diode carries a few picoohm in series
and RF transients stop on a time step too small. rs = 900 gives what the same
area in square metres would. The diodes are found by walking the hierarchy
from the bench's instance of minstep down through the netlists that the
sign-off configuration simulates, so extracted and schematic cells alike are
covered.
"""

import argparse
import glob
import os
import re
import sys
import tomllib

from spice_lines import logical_lines

DIODE = "sky130_fd_pr__model__parasitic__diode_pw2dn"
RS_OHMS = 900


class HierarchyError(Exception):
    """A netlist or subcircuit that the walk cannot find or read."""


def subcircuits(paths):
    """{name: [(instance, cell)]} of every .subckt in the files, continuation lines joined."""
    cells = {}
    for path in paths:
        if not os.path.exists(path):
            raise HierarchyError(f"{path}: no such netlist")
        current = None
        for line in logical_lines(path):
            words = re.sub(r"'[^']*'|\{[^}]*\}", "0", line).split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                if len(words) < 2:
                    raise HierarchyError(f"{path}: .subckt without a name")
                current = words[1].lower()
                cells[current] = []
            elif keyword == ".ends":
                current = None
            elif current is not None and keyword[0] == "x":
                nodes = [word for word in words[1:] if "=" not in word]
                if not nodes:
                    raise HierarchyError(f"{path}: {words[0]} names no subcircuit")
                cells[current].append((words[0].lower(), nodes[-1].lower()))
    return cells


def diodes(cells, top, path):
    """Hierarchical names of every pw2dn instance below top, instantiated at path."""
    if top not in cells:
        raise HierarchyError(f"subcircuit {top} is in none of the netlists")
    found = []
    for instance, cell in cells[top]:
        if cell == DIODE:
            found.append(f"{path}.{instance}")
        elif cell in cells:
            found += diodes(cells, cell, f"{path}.{instance}")
        elif not cell.startswith("sky130_fd_pr__"):
            raise HierarchyError(f"{path}.{instance}: subcircuit {cell} is in none of the netlists")
    return found


def simulated_netlists(config, root):
    """The netlist files that a sign-off configuration simulates for its cells."""
    with open(config, "rb") as handle:
        settings = tomllib.load(handle)
    library = settings.get("library", {})
    paths = [library["schematic"].format(cell=cell) for cell in library.get("cells", [])]
    for cell in settings.get("cell", []):
        path = cell.get("netlist") or cell.get("schematic") or library["schematic"].format(cell=cell["name"])
        paths.append(path)
    return [os.path.join(root, path) for path in paths]


def main(argv=None):
    parser = argparse.ArgumentParser(description="altermod lines for the well diodes of the simulated netlist")
    parser.add_argument("config", help="sign-off configuration whose cells are simulated")
    parser.add_argument("output", help="the include file to write")
    parser.add_argument("--top", default="spice/minstep.spice", help="hand-written levels above the cells")
    parser.add_argument("--cell", default="minstep", help="the subcircuit that the benches instantiate")
    parser.add_argument("--instance", default="xdut", help="its instance name in the benches")
    args = parser.parse_args(argv)
    root = os.path.dirname(os.path.dirname(os.path.abspath(args.config)))
    try:
        hand = sorted(glob.glob(os.path.join(os.path.dirname(os.path.abspath(args.top)), "*.spice")))
        cells = subcircuits(hand + simulated_netlists(args.config, root))
        names = diodes(cells, args.cell, args.instance)
    except (HierarchyError, KeyError, OSError, tomllib.TOMLDecodeError) as error:
        sys.stderr.write(f"diode_series: error: {error}\n")
        return 1
    if not names:
        sys.stderr.write("diode_series: error: no pw2dn diode found below "
                         f"{args.cell}; the walk or the netlists are wrong\n")
        return 1
    with open(args.output, "w") as out:
        out.write("* Written by scripts/diode_series.py from the simulated netlists\n.control\n")
        out.writelines(f"altermod {name}:diodeint rs={RS_OHMS}\n" for name in names)
        out.write(".endc\n")
    print(f"{len(names)} diodes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
