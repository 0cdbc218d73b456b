# ------------------------------------------------------------------------------
# test_junctions.py   Tests of the p-well junction netlist script
# ------------------------------------------------------------------------------

import importlib.util
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "junctions.py"
sys.path.insert(0, str(ROOT / "scripts"))

_spec = importlib.util.spec_from_file_location("junctions", SCRIPT)
junctions = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(junctions)

# p-well hole of 10 x 4 um inside an n-well ring over deep n-well
HOLE_AREA = 40.0
HOLE_PERIMETER = 28.0
MAGIC_FF = 0.120 * HOLE_AREA

NETLIST = """* cell, extracted by Magic
.subckt cell d s g vdd vss
X0 d g s body sky130_fd_pr__nfet_01v8 w=5 l=0.15
X1 vss body vss sky130_fd_pr__res_high_po_0p35 l=41
Cw0 body vdd 6.0e-15
Cw1 d vdd 1.0e-15
.ends cell
"""


def write_gds(path, labels):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("cell")

    def um(x1, y1, x2, y2):
        return db.Box(*(round(value * 1000) for value in (x1, y1, x2, y2)))

    cell.shapes(layout.layer(64, 18)).insert(um(-6.1, -3.1, 6.1, 3.1))
    ring = db.Region(um(-6.5, -3.5, 6.5, 3.5)) - db.Region(um(-5, -2, 5, 2))
    cell.shapes(layout.layer(64, 20)).insert(ring)
    for text, x, y in labels:
        cell.shapes(layout.layer(68, 5)).insert(db.Text(text, round(x * 1000), round(y * 1000)))
    layout.write(str(path))
    return str(path)


def test_diode_sized_from_the_hole(tmp_path):
    wells = junctions.isolated_wells(write_gds(tmp_path / "a.gds", [("body", 0, -1.5)]), "cell")
    assert len(wells) == 1
    area, perimeter, labels = wells[0]
    assert area == pytest.approx(HOLE_AREA)
    assert perimeter == pytest.approx(HOLE_PERIMETER)
    assert labels == ["body"]


def test_well_capacitance_taken_out_once(tmp_path):
    wells = junctions.isolated_wells(write_gds(tmp_path / "a.gds", [("body", 0, -1.5)]), "cell")
    text, sizes = junctions.with_junctions(NETLIST, wells, "vdd")
    assert sizes == {"body": pytest.approx((HOLE_AREA, HOLE_PERIMETER))}
    lines = text.splitlines()
    body = next(line for line in lines if line.startswith("Cw0"))
    assert float(body.split()[3]) == pytest.approx(6.0e-15 - MAGIC_FF * 1e-15)
    assert "Cw1 d vdd 1.0e-15" in lines
    diode = next(line for line in lines if line.startswith("XDJ"))
    assert diode.split()[1:4] == ["body", "vdd", junctions.DIODE]
    assert lines.index(diode) == len(lines) - 2


def test_label_outside_the_well_fails(tmp_path):
    wells = junctions.isolated_wells(write_gds(tmp_path / "a.gds", [("body", 0, 3.0)]), "cell")
    with pytest.raises(junctions.JunctionError, match="needs exactly one"):
        junctions.with_junctions(NETLIST, wells, "vdd")


def test_label_of_no_body_fails(tmp_path):
    wells = junctions.isolated_wells(write_gds(tmp_path / "a.gds", [("d", 0, -1.5)]), "cell")
    with pytest.raises(junctions.JunctionError, match="needs exactly one"):
        junctions.with_junctions(NETLIST, wells, "vdd")


def test_well_not_tied_to_the_supply_fails(tmp_path):
    # A deep n-well left floating gets its well capacitance to another net, so the
    # body's capacitor to the supply is under the well's share.
    wells = junctions.isolated_wells(write_gds(tmp_path / "a.gds", [("body", 0, -1.5)]), "cell")
    with pytest.raises(junctions.JunctionError, match="under the"):
        junctions.with_junctions(NETLIST.replace("6.0e-15", "0.2e-15"), wells, "vdd")


def test_command_line_writes_the_netlist(tmp_path):
    gds = write_gds(tmp_path / "a.gds", [("body", 0, -1.5)])
    source = tmp_path / "cell.spice"
    source.write_text(NETLIST)
    target = tmp_path / "out.spice"
    assert junctions.main([str(source), gds, "cell", "-o", str(target)]) == 0
    text = target.read_text()
    assert text.startswith("* cell, extracted by Magic, with its well junctions\n")
    assert "XDJ0 body vdd" in text


def test_diodes_take_the_schematic_names(tmp_path):
    wells = junctions.isolated_wells(write_gds(tmp_path / "a.gds", [("body", 0, -1.5)]), "cell")
    text, _ = junctions.with_junctions(NETLIST, wells, "vdd", {"body": "XD7"})
    assert any(line.startswith("XD7 body vdd ") for line in text.splitlines())
    with pytest.raises(junctions.JunctionError, match="the schematic has diodes on"):
        junctions.with_junctions(NETLIST, wells, "vdd", {"other": "XD1"})


def test_labels_found_through_the_hierarchy(tmp_path):
    # The well and its label sit in a child placed twice under named instances,
    # as Magic writes them (GDS property 61), and once without a name.
    child_gds = write_gds(tmp_path / "child.gds", [("body", 0, -1.5)])
    layout = db.Layout()
    layout.read(child_gds)
    child = layout.cell("cell")
    top = layout.create_cell("top")
    for name, x in (("xa", 0), ("xb", 20000), (None, 40000)):
        instance = top.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Vector(x, 5000))))
        if name:
            instance.set_property(junctions.INSTANCE_NAME, name)
    gds = str(tmp_path / "top.gds")
    layout.write(gds)
    wells = sorted(junctions.isolated_wells(gds, "top"), key=lambda well: well[2])
    assert [labels for _, _, labels in wells] == [[], ["xa_body"], ["xb_body"]]


def test_schematic_diodes_named_by_their_path(tmp_path):
    schematic = tmp_path / "top.spice"
    schematic.write_text(
        ".subckt leaf a b vdd\n"
        "XM1 a g b body sky130_fd_pr__nfet_01v8 L=0.15 W=5\n"
        f"XD1 body vdd {junctions.DIODE} area=40 perim=28\n"
        ".ends\n"
        ".subckt top p q vdd\n"
        "xa p n vdd leaf\n"
        "xb n q vdd leaf\n"
        ".ends\n")
    diodes = junctions.schematic_diodes(str(schematic), "top")
    assert diodes == {"xa_body": ("xa_XD1", 40.0, 28.0), "xb_body": ("xb_XD1", 40.0, 28.0)}
    assert set(junctions.schematic_diodes(str(schematic))) == {"body"}


# n-well of 6 x 4 um clear of the deep n-well, holding a pfet whose body is
# tied to vdd only through a resistor
NWELL_AREA = 24.0
NWELL_PERIMETER = 20.0

PNETLIST = """* cell, extracted by Magic
.subckt cell d s g vdd vss
X0 d g s body sky130_fd_pr__nfet_01v8 w=5 l=0.15
X1 vss body vss sky130_fd_pr__res_high_po_0p35 l=41
X2 s g d pbody sky130_fd_pr__pfet_01v8 w=1 l=0.15
X3 pbody vdd vss sky130_fd_pr__res_high_po_0p35 l=25
X4 d g vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
Cw0 body vdd 6.0e-15
Cw1 d vdd 1.0e-15
Cw2 pbody vss 4.0e-15
Cw3 vss pbody_other 1.0e-15
.ends cell
"""


def write_nwell_gds(path, labels, tied=()):
    """The p-well fixture, a floating n-well at x = 20 to 26 and a vdd n-well at x = 40 to 46."""
    write_gds(path, [("body", 0, -1.5)] + list(labels))
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell("cell")
    nwell = layout.layer(64, 20)
    cell.shapes(nwell).insert(db.Box(20000, -2000, 26000, 2000))
    cell.shapes(nwell).insert(db.Box(40000, -2000, 46000, 2000))
    for text, x, y in tied:
        cell.shapes(layout.layer(68, 5)).insert(db.Text(text, round(x * 1000), round(y * 1000)))
    layout.write(str(path))
    return str(path)


def test_floating_nwell_gets_a_ps2dn_from_the_substrate(tmp_path):
    gds = write_nwell_gds(tmp_path / "n.gds", [("pbody", 23, 1)], [("vdd", 43, 1)])
    nwells = junctions.floating_nwells(gds, "cell")
    assert sorted(labels for _, _, labels in nwells) == [["pbody"], ["vdd"]]
    wells = junctions.isolated_wells(gds, "cell")
    text, sizes = junctions.with_junctions(PNETLIST, wells, "vdd", None, nwells, "vss")
    assert sizes["pbody"] == pytest.approx((NWELL_AREA, NWELL_PERIMETER))
    assert sizes["body"] == pytest.approx((HOLE_AREA, HOLE_PERIMETER))
    lines = text.splitlines()
    diode = next(line for line in lines if junctions.NWELL_DIODE in line)
    assert diode.split()[1:4] == ["vss", "pbody", junctions.NWELL_DIODE]
    assert "area=24 perim=20" in diode
    cap = next(line for line in lines if line.startswith("Cw2"))
    assert float(cap.split()[3]) == pytest.approx(4.0e-15 - 0.120 * NWELL_AREA * 1e-15)
    assert "Cw3 vss pbody_other 1.0e-15" in lines
    assert sum(junctions.NWELL_DIODE in line for line in lines) == 1


def test_nwell_with_two_bodies_fails(tmp_path):
    netlist = PNETLIST.replace("X4 d g vdd vdd", "X4 d g vdd pbody2")
    gds = write_nwell_gds(tmp_path / "n.gds", [("pbody", 22, 1), ("pbody2", 24, 1)])
    wells = junctions.isolated_wells(gds, "cell")
    with pytest.raises(junctions.JunctionError, match="n-well of 24.00 um2 holds 2 labels"):
        junctions.with_junctions(netlist, wells, "vdd", None, junctions.floating_nwells(gds, "cell"))


def test_nwell_label_missing_is_caught_by_the_schematic(tmp_path):
    gds = write_nwell_gds(tmp_path / "n.gds", [])
    wells = junctions.isolated_wells(gds, "cell")
    nwells = junctions.floating_nwells(gds, "cell")
    text, sizes = junctions.with_junctions(PNETLIST, wells, "vdd", None, nwells)
    assert set(sizes) == {"body"}
    with pytest.raises(junctions.JunctionError, match="the schematic has diodes on body pbody"):
        junctions.with_junctions(PNETLIST, wells, "vdd", {"body": "XD1", "pbody": "XD2"}, nwells)


def test_nwell_capacitor_under_its_share_fails(tmp_path):
    gds = write_nwell_gds(tmp_path / "n.gds", [("pbody", 23, 1)])
    wells = junctions.isolated_wells(gds, "cell")
    with pytest.raises(junctions.JunctionError, match="under the 2.880 fF"):
        junctions.with_junctions(PNETLIST.replace("4.0e-15", "2.0e-15"), wells, "vdd", None,
                                 junctions.floating_nwells(gds, "cell"))


def test_nwell_over_deep_nwell_is_not_floating(tmp_path):
    assert junctions.floating_nwells(write_gds(tmp_path / "a.gds", [("body", 0, -1.5)]), "cell") == []


def test_schematic_ps2dn_body_is_its_cathode(tmp_path):
    schematic = tmp_path / "top.spice"
    schematic.write_text(
        ".subckt leaf a b vdd vss\n"
        "XM1 a g b pbody sky130_fd_pr__pfet_01v8 L=0.15 W=1\n"
        f"XD2 vss pbody {junctions.NWELL_DIODE} area=36 perim=42\n"
        ".ends\n"
        ".subckt top p q vdd vss\n"
        "xa p q vdd vss leaf\n"
        ".ends\n")
    assert junctions.schematic_diodes(str(schematic), "top") == {"xa_pbody": ("xa_XD2", 36.0, 42.0)}
    assert set(junctions.schematic_diodes(str(schematic))) == {"pbody"}
