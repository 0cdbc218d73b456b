# ------------------------------------------------------------------------------
# test_junctions.py   Tests of the p-well junction netlist script
# ------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "junctions.py"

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
    assert text.startswith("* cell, extracted by Magic, with its p-well junctions\n")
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
