# ------------------------------------------------------------------------------
# test_control.py   Tests of the control port's lint, bench script and fault
# ------------------------------------------------------------------------------

import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import control_bench  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CONTROL = ROOT / "rtl" / "control.sv"
PATCH = ROOT / "tests" / "faults" / "address_compare.patch"
ADDRESS_COMPARE = "(shift_q[13:11] == a)"


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


# ------------------------------------------------------------------------------
# Lint
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("top, sources", [
    ("control", ["rtl/control.sv"]),
    ("minstep_top", ["model/minstep_top.sv", "model/minstep.sv", "rtl/control.sv"]),
])
def test_verilator_lints_without_warning(top, sources):
    result = subprocess.run([tool("verilator"), "--lint-only", "-Wall", "--top-module", top, *sources],
                            capture_output=True, text=True, cwd=ROOT)
    said = result.stdout + result.stderr
    assert result.returncode == 0, said
    assert "%Warning" not in said and "%Error" not in said, said


# ------------------------------------------------------------------------------
# Bench script
# ------------------------------------------------------------------------------

GOOD = """# minstep: model/params/tt.params: corner tt, 11 points
FAIL word of 15 clock edges: 15 edges, le at 1 at 100.0 ns
checks = 273
cases = 21
failures = 1
"""


def test_parser_reads_the_figures():
    found = control_bench.parse_figures(GOOD, ["failures", "cases"], "control_tb")
    assert found == {"failures": 1, "cases": 21}


def test_parser_fails_without_a_failures_line():
    text = GOOD.replace("failures = 1\n", "")
    with pytest.raises(control_bench.BenchError, match="no 'failures =' line"):
        control_bench.parse_figures(text, ["failures", "cases"], "control_tb")


@pytest.mark.parametrize("text, message", [
    (GOOD + "failures = 0\n", "printed twice"),
    (GOOD.replace("failures = 1", "failures = none"), "no 'failures =' line"),
    (GOOD.replace("cases = 21", "cases = 0"), "ran no case"),
    ("", "no 'failures =' line"),
])
def test_parser_fails_on_bad_output(text, message):
    with pytest.raises(control_bench.BenchError, match=message):
        control_bench.parse_figures(text, ["failures", "cases"], "control_tb")


@pytest.mark.parametrize("body", [
    "initial begin $display(\"failures = 0\"); $display(\"cases = 1\"); $fatal(1, \"stop\"); end",
    "initial begin $display(\"cases = 1\"); $finish; end",
    "initial begin missing_task(); end",
])
def test_bench_exits_non_zero_on_a_crash_a_missing_line_or_a_compile_error(tmp_path, monkeypatch, body):
    source = tmp_path / "broken_tb.sv"
    source.write_text(f"module broken_tb;\n{body}\nendmodule\n")
    monkeypatch.setattr(control_bench, "BENCHES",
                        (("broken_tb", (str(source),), {"failures": "control_failures"}),))
    assert control_bench.main(["--work", str(tmp_path / "work")]) == 1


def test_bench_prints_its_figures(tmp_path, monkeypatch, capsys):
    source = tmp_path / "clean_tb.sv"
    source.write_text('module clean_tb;\ninitial begin $display("failures = 0"); '
                      '$display("cases = 3"); $finish; end\nendmodule\n')
    monkeypatch.setattr(control_bench, "BENCHES", (("clean_tb", (str(source),),
                        {"failures": "control_failures", "cases": "control_cases"}),))
    assert control_bench.main(["--work", str(tmp_path / "work")]) == 0
    out = capsys.readouterr().out
    assert "control_failures = 0\n" in out and "control_cases = 3\n" in out


# ------------------------------------------------------------------------------
# Planted fault
# ------------------------------------------------------------------------------

def test_fault_patch_says_it_is_a_deliberate_test_bug():
    assert PATCH.read_text().splitlines()[0].startswith("Deliberate test bug")


def test_fault_patch_drops_the_address_compare_from_a_copy(tmp_path):
    (tmp_path / "rtl").mkdir()
    shutil.copy(CONTROL, tmp_path / "rtl" / "control.sv")
    result = subprocess.run([tool("patch"), "-p1", "-i", str(PATCH)], capture_output=True,
                            text=True, cwd=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert ADDRESS_COMPARE in CONTROL.read_text()
    assert ADDRESS_COMPARE not in (tmp_path / "rtl" / "control.sv").read_text()


def test_fault_entry_fails_the_bench_row():
    config = tomllib.loads((ROOT / "signoff" / "minstep.toml").read_text())
    faults = {fault["name"]: fault for fault in config["fault"]}
    rows = {row["name"]: row for row in config["spec"]}
    assert faults["address_compare"]["patch"] == "tests/faults/address_compare.patch"
    assert faults["address_compare"]["fails"] == "spec:control_failures"
    assert rows["control_failures"]["figure"] == "control.control_failures"
