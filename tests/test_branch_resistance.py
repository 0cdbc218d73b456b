# ------------------------------------------------------------------------------
# test_branch_resistance.py   Tests of the wiring resistance of a bit
# ------------------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import branch_resistance  # noqa: E402

# A made-up extraction: the in port feeds a FET Ms (to out) and a bank unit
# (to arm). Port to Ms is 1 + 2 ohm, port to the unit 1 + 4 ohm, so the star
# on in has arms of 1 (port), 2 (Ms) and 4 (unit). Two Ms fingers sit at the
# same node. out has Ms 0.5 ohm from its port.
EXTRACTED = """* made up
.subckt bit in out vss
X0 in__a1 g__1 out__a1 b__1 sky130_fd_pr__nfet_01v8 w=5 l=0.15
X1 in__a1 g__1 out__a1 b__1 sky130_fd_pr__nfet_01v8 w=5 l=0.15
X2 in__a2 arm__a1 vss sky130_fd_pr__res_high_po_5p73 l=1
X3 g__1 att vss sky130_fd_pr__res_high_po_0p35 l=20
Rw0 in in__c 1
Rw1 in__c in__a1 2
Rw2 in__c in__a2 4
Rw3 out out__a1 0.5
Rw4 g__1 g__2 7
.ends
"""
SCHEMATIC = """.subckt bit in out vss
XM1 in g out b sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'
+ as=1
XR1[0] in arm vss sky130_fd_pr__res_high_po W=5.73 L=1 mult=1 m=1
XR2 g att vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1
C1 in vss 3f m=1
.ends
"""


def run(tmp_path, extracted=EXTRACTED, schematic=SCHEMATIC):
    (tmp_path / "x.spice").write_text(extracted)
    (tmp_path / "s.spice").write_text(schematic)
    out = tmp_path / "out.spice"
    code = branch_resistance.main([str(tmp_path / "x.spice"), str(tmp_path / "s.spice"), "-o", str(out)])
    return code, out.read_text() if out.exists() else ""


def resistors(text):
    return {line.split()[0]: (line.split()[1], line.split()[2], float(line.split()[3]))
            for line in text.splitlines() if line.startswith("rwire_")}


def test_star_arms_and_insertion(tmp_path, capsys):
    code, text = run(tmp_path)
    assert code == 0
    found = resistors(text)
    assert found["rwire_in_xm1"][2] == pytest.approx(2.0, abs=1e-3)
    assert found["rwire_in_xr1_0"][2] == pytest.approx(4.0, abs=1e-3)
    assert found["rwire_in_port"] == ("in", "in_star", pytest.approx(1.0, abs=1e-3))
    assert found["rwire_out_port"][2] + found["rwire_out_xm1"][2] == pytest.approx(0.5, abs=1e-3)
    lines = text.splitlines()
    assert any(line.startswith("XM1 in_xm1 g out_xm1 b ") and "ad='int((nf+1)/2) * W/nf * 0.29'" in line
               for line in lines)
    assert "XR2 g att vss sky130_fd_pr__res_high_po W=0.35 L=20 mult=1 m=1" in lines
    assert "C1 in_star vss 3f m=1" in lines
    assert text.index("rwire_") < text.index(".ends")


def test_swapped_ends_give_the_same_arms(tmp_path):
    swapped = EXTRACTED.replace("Rw1 in__c in__a1 2", "Rw1 in__a1 in__c 2")
    assert resistors(run(tmp_path, swapped)[1]) == resistors(run(tmp_path)[1])


def test_open_wire_fails(tmp_path, capsys):
    code, _ = run(tmp_path, EXTRACTED.replace("Rw2 in__c in__a2 4\n", "Rw2 in__x in__a2 4\n"))
    assert code == 1
    assert "do not join" in capsys.readouterr().err


def test_terminal_missing_from_schematic_fails(tmp_path, capsys):
    code, _ = run(tmp_path, schematic=SCHEMATIC.replace("XR1[0] in arm", "XR1[0] in other"))
    assert code == 1
    assert "no terminal for" in capsys.readouterr().err


def test_garbled_value_fails(tmp_path, capsys):
    code, _ = run(tmp_path, EXTRACTED.replace("Rw3 out out__a1 0.5", "Rw3 out out__a1 half"))
    assert code == 1
    assert "cannot read the value half" in capsys.readouterr().err


def test_missing_file_fails(tmp_path, capsys):
    code = branch_resistance.main([str(tmp_path / "none.spice"), str(tmp_path / "s.spice"),
                                   "-o", str(tmp_path / "out.spice")])
    assert code == 1
