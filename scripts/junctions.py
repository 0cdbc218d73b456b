#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# junctions.py   Adds the well junctions to an extracted netlist
# ------------------------------------------------------------------------------

import argparse
import re
import sys

import klayout.db as db

from spice_lines import logical_lines

DIODE = "sky130_fd_pr__model__parasitic__diode_pw2dn"
NWELL_DIODE = "sky130_fd_pr__model__parasitic__diode_ps2dn"
WELL_OVER_DEEP_AF_UM2 = 120.0   # sky130A.tech: defaultoverlap pwell well dnwell dwell
NWELL_AREA_AF_UM2 = 120.0       # sky130A.tech: defaultareacap nwell well dnwell dwell
BODY_PIN = {DIODE: 1, NWELL_DIODE: 2}
DEEP_NWELL = (64, 18)
NWELL = (64, 20)
LABELS = [(layer, purpose) for layer in range(67, 73) for purpose in (5, 20)]
INSTANCE_NAME = 61
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)$", re.I)
SCALES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


class JunctionError(Exception):
    """A layout or netlist that the junctions can't be added to."""


# ------------------------------------------------------------------------------
# Drawn wells
# ------------------------------------------------------------------------------

def isolated_wells(gds, cell_name):
    """[(area um2, perimeter um, [label texts inside])] of every p-well hole in the deep n-well."""
    layout = db.Layout()
    layout.read(gds)
    if not layout.has_cell(cell_name):
        raise JunctionError(f"{gds} has no cell {cell_name}")
    cell = layout.cell(cell_name)

    def region(layer):
        index = layout.find_layer(*layer)
        return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()

    holes = region(DEEP_NWELL) - region(NWELL)
    texts = list(hierarchy_labels(layout, cell, "", db.ICplxTrans()))
    scale = layout.dbu
    found = []
    for hole in holes.each():
        inside = sorted({text for text, point in texts if hole.inside(point)})
        found.append((hole.area() * scale * scale, hole.perimeter() * scale, inside))
    return found


def floating_nwells(gds, cell_name):
    """[(area um2, perimeter um, [label texts inside])] of every n-well clear of the deep n-well.

    Most such wells are tied to the supply; the caller keeps those whose label
    names a pfet body off the supply.
    """
    layout = db.Layout()
    layout.read(gds)
    if not layout.has_cell(cell_name):
        raise JunctionError(f"{gds} has no cell {cell_name}")
    cell = layout.cell(cell_name)

    def region(layer):
        index = layout.find_layer(*layer)
        return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()

    wells = region(NWELL).not_interacting(region(DEEP_NWELL))
    texts = list(hierarchy_labels(layout, cell, "", db.ICplxTrans()))
    scale = layout.dbu
    found = []
    for well in wells.each():
        inside = sorted({text for text, point in texts if well.inside(point)})
        found.append((well.area() * scale * scale, well.perimeter() * scale, inside))
    return found


def hierarchy_labels(layout, cell, prefix, transform):
    """(net name, point) of every label under cell, named as the flat extraction names it.

    Magic writes each instance's name as GDS property 61, and signoff's flat
    netlist joins the path with underscores (xb1/shunt1_body is xb1_shunt1_body).
    Labels under an instance without a name are skipped, since no net is named
    after them.
    """
    for layer in LABELS:
        index = layout.find_layer(*layer)
        if index is not None:
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    yield prefix + shape.text.string, transform * db.Point(shape.text.trans.disp)
    for instance in cell.each_inst():
        name = instance.property(INSTANCE_NAME)
        if name is None:
            continue
        for placement in instance.cell_inst.each_cplx_trans():
            yield from hierarchy_labels(layout, instance.cell, f"{prefix}{name}_", transform * placement)


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def farads(word):
    match = NUMBER.match(word)
    if not match or match[2].lower() not in SCALES:
        raise JunctionError(f"cannot read the capacitance {word}")
    return float(match[1]) * SCALES[match[2].lower()]


def body_nets(lines, kind="nfet"):
    """Bodies of the nfets or pfets, from lines 'X.. d g s b sky130_fd_pr__nfet_01v8 ...'."""
    bodies = set()
    for line in lines:
        words = line.split()
        if len(words) > 5 and words[0][0] in "Xx" and words[5].lower().startswith("sky130_fd_pr__" + kind):
            bodies.add(words[4])
    return bodies


def subcircuits(path):
    """{name: (ports, [instance lines])} of a SPICE file, continuation lines joined."""
    found = {}
    current = None
    for line in logical_lines(path):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            current = found.setdefault(words[1], (words[2:], []))
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and words[0][0] in "Xx":
            current[1].append(words)
    return found


def schematic_diodes(path, cell=None):
    """{body net: (diode name, area, perimeter)} of the pw2dn and ps2dn diodes in a schematic netlist.

    A pw2dn's body is its anode (the p-well), a ps2dn's its cathode (the
    n-well). Diodes inside instances of cell are named by their path, joined
    with underscores as in the flat extraction. Without cell, or when the file
    has no subcircuit of that name, every diode line in the file is taken as it is.
    """
    cells = subcircuits(path)
    if cell not in cells:
        with open(path) as handle:
            flat = [line.split() for line in handle if line[:1] in "Xx"]
        return {words[BODY_PIN[words[3].lower()]]: diode_entry(words, words[0]) for words in flat
                if len(words) > 3 and words[3].lower() in BODY_PIN}

    found = {}

    def walk(name, prefix, nets):
        ports, lines = cells[name]
        local = dict(zip(ports, nets)) if nets is not None else {port: port for port in ports}
        for words in lines:
            model = model_of(words)
            if model is not None and model.lower() in BODY_PIN and len(words) > 3:
                pin = words[BODY_PIN[model.lower()]]
                found[local.get(pin, prefix + pin)] = diode_entry(words, prefix + words[0])
            elif model in cells:
                pins = [local.get(word, prefix + word) for word in words[1:1 + len(cells[model][0])]]
                walk(model, f"{prefix}{words[0]}_", pins)

    walk(cell, "", None)
    return found


def model_of(words):
    """The subcircuit or model of an instance line: the word before its first parameter."""
    first = next((n for n, word in enumerate(words) if "=" in word), len(words))
    return words[first - 1] if first > 1 else None


def diode_entry(words, name):
    values = dict(word.split("=", 1) for word in words[4:] if "=" in word)
    return name, float(values.get("area", "nan")), float(values.get("perim", "nan"))


def well_sizes(wells, bodies, what):
    """{body: (area, perimeter)} of the wells that each hold one body's label."""
    sizes = {}
    for area, perimeter, labels in wells:
        named = [label for label in labels if label in bodies]
        if len(named) != 1:
            raise JunctionError(f"the {what} of {area:.2f} um2 holds {len(named)} labels of body nets "
                                f"({' '.join(labels) or 'none'}); it needs exactly one")
        if named[0] in sizes:
            raise JunctionError(f"the body {named[0]} is labelled in two {what}s")
        sizes[named[0]] = (area, perimeter)
    return sizes


def take_out(lines, sizes, net, af_per_um2):
    """Lines with each body's capacitor to net lessened by its well's share."""
    left = dict(sizes)
    kept = []
    for line in lines:
        words = line.split()
        if len(words) == 4 and words[0][0] in "Cc" and net in words[1:3]:
            other = words[2] if words[1] == net else words[1]
            if other in left:
                area = left.pop(other)[0]
                rest = farads(words[3]) - af_per_um2 * 1e-18 * area
                if rest < -1e-18:
                    raise JunctionError(f"{words[0]} holds {farads(words[3]) * 1e15:.3f} fF, under the "
                                        f"{af_per_um2 * area * 1e-3:.3f} fF of its well")
                line = f"{words[0]} {words[1]} {words[2]} {max(rest, 0.0):.6g}"
        kept.append(line)
    if left:
        raise JunctionError(f"no capacitor from {' '.join(sorted(left))} to {net}: is the well drawn?")
    return kept


def with_junctions(text, wells, supply, names=None, nwells=(), substrate="vss"):
    """The netlist with a pw2dn diode on each isolated p-well and a ps2dn on each floating n-well.

    An n-well whose labels name no pfet body off the supply is tied to the
    supply and gets no diode.
    """
    lines = text.splitlines()
    sizes = well_sizes(wells, body_nets(lines), "p-well")
    pfet_bodies = body_nets(lines, "pfet") - {supply}
    floating = [well for well in nwells if any(label in pfet_bodies for label in well[2])]
    nsizes = well_sizes(floating, pfet_bodies, "n-well")
    nets = {word for line in lines for word in line.split()[1:3]}
    for net in [supply] + ([substrate] if nsizes else []):
        if net not in nets:
            raise JunctionError(f"the netlist has no net {net}")

    # Magic's well capacitance is taken out of each body's capacitor, so the well is counted once
    kept = take_out(lines, sizes, supply, WELL_OVER_DEEP_AF_UM2)
    kept = take_out(kept, nsizes, substrate, NWELL_AREA_AF_UM2)

    ends = [n for n, line in enumerate(kept) if line.lower().startswith(".ends")]
    if len(ends) != 1:
        raise JunctionError("the netlist must hold one subcircuit")
    # The schematic's names keep the benches' altermod lines pointing at the diodes
    every = {**sizes, **nsizes}
    if names is not None and set(names) != set(every):
        raise JunctionError(f"the schematic has diodes on {' '.join(sorted(names)) or 'no net'}, "
                            f"the layout wells on {' '.join(sorted(every))}")
    names = {body: entry[0] if isinstance(entry, tuple) else entry for body, entry in (names or {}).items()} \
        or {body: f"XDJ{n}" for n, body in enumerate(sorted(every))}
    diodes = [f"{names[body]} {body} {supply} {DIODE} area={area:.4g} perim={perimeter:.4g}"
              for body, (area, perimeter) in sorted(sizes.items())]
    diodes += [f"{names[body]} {substrate} {body} {NWELL_DIODE} area={area:.4g} perim={perimeter:.4g}"
               for body, (area, perimeter) in sorted(nsizes.items())]
    return "\n".join(kept[:ends[0]] + diodes + kept[ends[0]:]) + "\n", every


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Put a well diode on each isolated body of an extracted cell.")
    parser.add_argument("netlist", help="netlist written by 'signoff extract'")
    parser.add_argument("gds", help="the cell's GDS")
    parser.add_argument("cell")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--supply", default="vdd", help="net of the deep n-well (default vdd)")
    parser.add_argument("--substrate", default="vss", help="net of the substrate (default vss)")
    parser.add_argument("--schematic", help="netlist with the diodes, whose names and sizes are taken and compared")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            text = handle.read()
        wells = isolated_wells(args.gds, args.cell)
        nwells = floating_nwells(args.gds, args.cell)
        names = schematic_diodes(args.schematic, args.cell) if args.schematic else None
        result, sizes = with_junctions(text, wells, args.supply, names, nwells, args.substrate)
    except (OSError, JunctionError) as error:
        print(f"junctions.py: {error}", file=sys.stderr)
        return 1
    first, _, rest = result.partition("\n")
    with open(args.output, "w") as handle:
        handle.write(f"{first}, with its well junctions\n{rest}")
    for body, (area, perimeter) in sorted(sizes.items()):
        line = (f"{body} area_um2 = {area:.3f} perim_um = {perimeter:.3f} "
                f"magic_fF = {WELL_OVER_DEEP_AF_UM2 * area * 1e-3:.3f}")
        if names and body in names:
            _, wanted_area, wanted_perimeter = names[body]
            line += (f" schematic {wanted_area:g} {wanted_perimeter:g} ({100 * (area / wanted_area - 1):+.1f} %, "
                     f"{100 * (perimeter / wanted_perimeter - 1):+.1f} %)")
        print(line)
    print(f"{len(sizes)} well junctions")
    return 0


if __name__ == "__main__":
    sys.exit(main())
