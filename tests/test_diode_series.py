# ------------------------------------------------------------------------------
# test_diode_series.py   Tests of the well diode walk
# ------------------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import diode_series  # noqa: E402

TOP = """* top level
.subckt minstep rfc tx vdd vss
xcore rfc com vdd vss core
xsw com tx vdd vss sw
.ends minstep
"""

# A leaf with two diodes, one of them after a continuation line and a quoted
# expression, and a flat extracted cell with one.
LEAF = """.subckt sw com tx vdd vss
XM1 com g tx b sky130_fd_pr__nfet_01v8 L=0.15 W=10 ad='int((nf+1)/2) * W/nf * 0.29'
+ nf=2
XD1 b vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=10 perim=14
XD2 b2 vdd
+ sky130_fd_pr__model__parasitic__diode_pw2dn area=10 perim=14
.ends
"""
SCHEMATIC_CORE = """.subckt core rfc com vdd vss
xb1 rfc com vdd vss bit
.ends
.subckt bit in out vdd vss
XD7 body vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=5 perim=9
.ends
"""
EXTRACTED_CORE = """.subckt core rfc com vdd vss
XXb1_D7 xb1_body vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=4 perim=8
C0 rfc vss 1f
.ends
"""


def project(tmp_path, config, files):
    for name, text in files.items():
        path = tmp_path / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    (tmp_path / "signoff").mkdir(exist_ok=True)
    (tmp_path / "signoff" / "top.toml").write_text(config)
    return tmp_path


def run(root, *extra):
    output = root / "out.inc"
    code = diode_series.main([str(root / "signoff" / "top.toml"), str(output),
                              "--top", str(root / "spice" / "minstep.spice"), *extra])
    lines = output.read_text().splitlines() if output.exists() else []
    return code, [line.split()[1] for line in lines if line.startswith("altermod")]


def test_schematic_hierarchy(tmp_path):
    root = project(tmp_path, '[library]\ncells = ["sw", "core"]\nschematic = "build/{cell}.spice"\n',
                   {"spice/minstep.spice": TOP, "build/sw.spice": LEAF, "build/core.spice": SCHEMATIC_CORE})
    assert run(root) == (0, ["xdut.xcore.xb1.xd7:diodeint", "xdut.xsw.xd1:diodeint", "xdut.xsw.xd2:diodeint"])


def test_netlist_of_a_cell_replaces_the_schematic(tmp_path):
    config = ('[library]\ncells = ["sw"]\nschematic = "build/{cell}.spice"\n'
              '[[cell]]\nname = "core"\nnetlist = "build/extracted.spice"\n')
    root = project(tmp_path, config, {"spice/minstep.spice": TOP, "spice/core.spice": SCHEMATIC_CORE,
                                      "build/sw.spice": LEAF, "build/extracted.spice": EXTRACTED_CORE})
    assert run(root) == (0, ["xdut.xcore.xxb1_d7:diodeint", "xdut.xsw.xd1:diodeint", "xdut.xsw.xd2:diodeint"])


def test_missing_netlist_fails(tmp_path, capsys):
    root = project(tmp_path, '[library]\ncells = ["sw", "core"]\nschematic = "build/{cell}.spice"\n',
                   {"spice/minstep.spice": TOP, "build/sw.spice": LEAF})
    assert run(root) == (1, [])
    assert "build/core.spice: no such netlist" in capsys.readouterr().err


def test_unknown_subcircuit_fails(tmp_path, capsys):
    root = project(tmp_path, '[library]\ncells = ["sw"]\nschematic = "build/{cell}.spice"\n',
                   {"spice/minstep.spice": TOP, "build/sw.spice": LEAF})
    assert run(root)[0] == 1
    assert "subcircuit core is in none of the netlists" in capsys.readouterr().err


def test_no_diode_fails(tmp_path, capsys):
    plain = LEAF.replace("sky130_fd_pr__model__parasitic__diode_pw2dn", "sky130_fd_pr__res_high_po")
    root = project(tmp_path, '[library]\ncells = ["sw", "core"]\nschematic = "build/{cell}.spice"\n',
                   {"spice/minstep.spice": TOP, "build/sw.spice": plain,
                    "build/core.spice": SCHEMATIC_CORE.replace("sky130_fd_pr__model__parasitic__diode_pw2dn",
                                                              "sky130_fd_pr__res_high_po")})
    assert run(root) == (1, [])
    assert "no pw2dn diode found" in capsys.readouterr().err


def test_garbled_configuration_fails(tmp_path, capsys):
    root = project(tmp_path, "[library\ncells = ", {"spice/minstep.spice": TOP})
    assert run(root) == (1, [])
    assert "error" in capsys.readouterr().err
