# ------------------------------------------------------------------------------
# test_flow_bench.py   Tests of the control port flow's figures script
# ------------------------------------------------------------------------------

import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "flow_bench.py"
CASES = Path(__file__).resolve().parent / "cases" / "flow"

spec = importlib.util.spec_from_file_location("flow_bench", SCRIPT)
flow_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_bench)


# ------------------------------------------------------------------------------
# Work folder of a finished flow
# ------------------------------------------------------------------------------

def make_work(folder, corners="corners.rpt", lvs="lvs_match.out"):
    reports = folder / flow_bench.REPORTS
    logs = folder / flow_bench.LOGS
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (folder / "lvs").mkdir()
    shutil.copy(CASES / corners, reports / "6_corners.rpt")
    shutil.copy(CASES / "drc_count.rpt", reports / "6_drc_count.rpt")
    shutil.copy(CASES / "drc.lyrdb", reports / "6_drc.lyrdb")
    shutil.copy(CASES / "route.json", logs / "5_2_route.json")
    shutil.copy(CASES / lvs, folder / "lvs" / "lvs.out")
    return folder


def run_cli(folder):
    return subprocess.run([sys.executable, str(SCRIPT), "--work", str(folder)],
                          capture_output=True, text=True)


def printed(output):
    return dict(line.split(" = ") for line in output.splitlines())


# ------------------------------------------------------------------------------
# Normal reports
# ------------------------------------------------------------------------------

def test_worst_slack_of_each_corner():
    figures = flow_bench.corner_slacks(CASES / "corners.rpt")
    assert figures == {
        "setup_slack_slow_ns": -0.25,
        "hold_slack_slow_ns": 0.66,
        "setup_slack_fast_ns": 9.13,
        "hold_slack_fast_ns": 0.21,
    }


def test_cli_prints_every_figure(tmp_path):
    result = run_cli(make_work(tmp_path))
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout) == {
        "setup_slack_slow_ns": "-0.2500",
        "hold_slack_slow_ns": "0.6600",
        "setup_slack_fast_ns": "9.1300",
        "hold_slack_fast_ns": "0.2100",
        "drc_violations": "0",
        "route_violations": "0",
        "lvs_mismatch": "0",
    }


def test_lvs_mismatch_is_a_figure(tmp_path):
    result = run_cli(make_work(tmp_path, lvs="lvs_mismatch.out"))
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout)["lvs_mismatch"] == "1"


# ------------------------------------------------------------------------------
# Reports that cannot be read
# ------------------------------------------------------------------------------

def test_missing_corner_fails(tmp_path):
    result = run_cli(make_work(tmp_path, corners="corners_no_fast.rpt"))
    assert result.returncode != 0
    assert "corner fast max" in result.stderr
    assert result.stdout == ""


def test_unparsed_line_fails(tmp_path):
    result = run_cli(make_work(tmp_path, corners="corners_garbled.rpt"))
    assert result.returncode != 0
    assert "unparsed line" in result.stderr
    assert result.stdout == ""


def test_section_without_endpoints_fails():
    with pytest.raises(flow_bench.BenchError, match="unparsed line 'No paths found.'"):
        flow_bench.corner_slacks(CASES / "corners_empty_table.rpt")


def test_missing_report_fails(tmp_path):
    work = make_work(tmp_path)
    (work / flow_bench.REPORTS / "6_corners.rpt").unlink()
    result = run_cli(work)
    assert result.returncode != 0
    assert "6_corners.rpt" in result.stderr
    assert result.stdout == ""


def test_unreadable_drc_count_fails(tmp_path):
    work = make_work(tmp_path)
    (work / flow_bench.REPORTS / "6_drc_count.rpt").write_text("")
    result = run_cli(work)
    assert result.returncode != 0
    assert "unparsed count" in result.stderr


def test_drc_count_without_database_fails(tmp_path):
    work = make_work(tmp_path)
    (work / flow_bench.REPORTS / "6_drc.lyrdb").unlink()
    with pytest.raises(flow_bench.BenchError, match="no DRC database"):
        flow_bench.figures(work)


def test_route_metrics_without_count_fails(tmp_path):
    metrics = tmp_path / "5_2_route.json"
    metrics.write_text('{"detailedroute__route__wirelength": 2741}')
    with pytest.raises(flow_bench.BenchError, match="drc_errors"):
        flow_bench.route_violations(metrics)


def test_garbled_route_metrics_fail(tmp_path):
    metrics = tmp_path / "5_2_route.json"
    metrics.write_text('{"detailedroute__route__drc_errors": ')
    with pytest.raises(flow_bench.BenchError):
        flow_bench.route_violations(metrics)


def test_lvs_without_result_fails(tmp_path):
    report = tmp_path / "lvs.out"
    report.write_text("Cell pin lists are equivalent.\n")
    with pytest.raises(flow_bench.BenchError, match="no final result"):
        flow_bench.lvs_mismatch(report)
