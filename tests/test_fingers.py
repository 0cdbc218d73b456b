# ------------------------------------------------------------------------------
# test_fingers.py   Tests of the finger merge of an extracted netlist
# ------------------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import fingers  # noqa: E402

# Three fingers of one FET, the middle one drawn source first, one finger of
# another FET, and lines that are not FETs.
NETLIST = """* made up
.subckt core a b g vss
X0 a g b body sky130_fd_pr__nfet_01v8 ad=0.8 pd=5 as=1.5 ps=10 w=5 l=0.15
X1 b g a body sky130_fd_pr__nfet_01v8 ad=0.8 pd=5 as=0.9 ps=6
+ w=4 l=0.15
X2 a g b body sky130_fd_pr__nfet_01v8 ad=0.7 pd=4 as=0.6 ps=3 w=3 l=0.15
X3 b g2 vss body2 sky130_fd_pr__nfet_01v8 ad=1 pd=2 as=3 ps=4 w=6 l=0.15
X4 a vss sky130_fd_pr__res_high_po_5p73 l=1
C0 a vss 1f
.ends
"""


def run(tmp_path, text=NETLIST):
    (tmp_path / "in.spice").write_text(text)
    out = tmp_path / "out.spice"
    code = fingers.main([str(tmp_path / "in.spice"), "-o", str(out)])
    return code, out.read_text().splitlines() if out.exists() else []


def device(lines, name):
    words = next(line for line in lines if line.startswith(name + " ")).split()
    return words[1:6], dict(word.split("=") for word in words[6:])


def test_fingers_become_one_device(tmp_path):
    code, lines = run(tmp_path)
    assert code == 0
    nodes, params = device(lines, "X0")
    assert nodes == ["a", "g", "b", "body", "sky130_fd_pr__nfet_01v8"]
    assert float(params["w"]) == pytest.approx(12)
    assert params["nf"] == "3"
    # X1 is flipped: its drain (b) area 0.8 counts as source, its source (a) area 0.9 as drain
    assert float(params["ad"]) == pytest.approx(0.8 + 0.9 + 0.7)
    assert float(params["as"]) == pytest.approx(1.5 + 0.8 + 0.6)
    assert float(params["pd"]) == pytest.approx(5 + 6 + 4)
    assert float(params["ps"]) == pytest.approx(10 + 5 + 3)
    assert not any(line.startswith(("X1 ", "X2 ")) for line in lines)


def test_other_lines_kept_in_place(tmp_path):
    _, lines = run(tmp_path)
    nodes, params = device(lines, "X3")
    assert (nodes[:4], params["nf"], float(params["w"])) == (["b", "g2", "vss", "body2"], "1", 6.0)
    assert "X4 a vss sky130_fd_pr__res_high_po_5p73 l=1" in lines
    assert lines.index("C0 a vss 1f") > lines.index(next(line for line in lines if line.startswith("X0 ")))
    assert lines[-1] == ".ends"


def test_scale_letters_read(tmp_path):
    code, lines = run(tmp_path, NETLIST.replace("as=0.6 ps=3", "as=0.6 ps=0.003k").replace("pd=4 as", "pd=4000m as"))
    assert code == 0
    _, params = device(lines, "X0")
    assert float(params["ps"]) == pytest.approx(10 + 5 + 3)
    assert float(params["pd"]) == pytest.approx(5 + 6 + 4)


def test_garbled_width_fails(tmp_path, capsys):
    code, _ = run(tmp_path, NETLIST.replace("w=3 l=0.15", "w=three l=0.15"))
    assert code == 1
    assert "cannot read the value three" in capsys.readouterr().err


def test_missing_area_fails(tmp_path, capsys):
    code, _ = run(tmp_path, NETLIST.replace(" ad=0.7 pd=4", " pd=4"))
    assert code == 1
    assert "lacks ad" in capsys.readouterr().err


def test_no_fet_fails(tmp_path, capsys):
    code, _ = run(tmp_path, "* empty\n.subckt core a\nC0 a 0 1f\n.ends\n")
    assert code == 1
    assert "no FET finger found" in capsys.readouterr().err
