# ------------------------------------------------------------------------------
# test_settling.py   Tests of the settling benches and their figures
# ------------------------------------------------------------------------------

import math
import subprocess
import sys
import tomllib

import numpy as np
import pytest

from waveform_files import ROOT, SCRIPTS, load, write_table

settling = load("settling")
bench = load("settling_bench")
waveform = sys.modules["waveform"]

VDD = 1.8
SETTLING_HZ = settling.RF_HZ
EDGE_S, SETTLING_STOP_S = bench.EDGE_S, bench.STOP_S
DELAY_S = 0.3e-9
RAMP_S = 0.5e-9
HOLD_S = 0.6e-9
PIN_MIDPOINT_S = 0.05e-9


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def run_settling(folder, *arguments):
    return subprocess.run([sys.executable, str(SCRIPTS / "settling.py"), str(folder), *arguments],
                          capture_output=True, text=True, timeout=120)


def printed(stdout):
    """{name: value} of the 'name = number' lines. Any other line fails."""
    values = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def steps(time, levels):
    """Pin source holding each (start, level), with a 100 ps ramp between levels."""
    points = [(0.0, levels[0][1])]
    for (start, level), (_, before) in zip(levels[1:], levels[:-1]):
        points += [(start, before), (start + 1e-10, level)]
    corners = np.array(points, dtype=float)
    return np.interp(time, corners[:, 0], corners[:, 1])


def state_db(state):
    """Made-up RX gain of a state relative to state 0, exactly 0.5 dB a step."""
    return -0.5 * state


def excursion(time, edge, start_db, overshoot_db, tau, delay=DELAY_S):
    """Gain in dB relative to its final value after a state edge.

    delay after the pin's 50 % point the gain ramps in RAMP_S to its peak,
    holds it for HOLD_S, longer than the one-cycle envelope window, and then
    decays exponentially. A rising gain peaks overshoot_db above its final
    value, a falling one overshoot_db above its starting value.
    """
    peak = overshoot_db if start_db < 0 else start_db + overshoot_db
    since = time - edge - PIN_MIDPOINT_S - delay
    ramp = start_db + (peak - start_db) * np.clip(since / RAMP_S, 0.0, 1.0)
    decay = peak * np.exp(-np.maximum(since - RAMP_S - HOLD_S, 0.0) / tau)
    return np.where(since < RAMP_S + HOLD_S, ramp, decay)


def expected_settle(start_db, overshoot_db, tau, delay=DELAY_S):
    """Time from the pin's 50 % point until the gain enters the 0.1 dB band for good."""
    peak = overshoot_db if start_db < 0 else start_db + overshoot_db
    return delay + RAMP_S + HOLD_S + tau * math.log(abs(peak) / 0.1)


def trough(time, edge, start_db, depth_db, hold):
    """Gain in dB relative to its final value, dipping depth_db under the lower end gain.

    delay after the pin's 50 % point the gain falls in RAMP_S to its trough,
    holds it for hold and rises in RAMP_S to its final value.
    """
    bottom = min(start_db, 0.0) - depth_db
    since = time - edge - PIN_MIDPOINT_S - DELAY_S
    fall = start_db + (bottom - start_db) * np.clip(since / RAMP_S, 0.0, 1.0)
    rise = bottom * (1 - np.clip((since - RAMP_S - hold) / RAMP_S, 0.0, 1.0))
    return np.where(since < RAMP_S + hold, fall, rise)


def settling_table(change=(15, 16), shape=(0.6, 1.5e-9), stop=SETTLING_STOP_S, gain_db=state_db,
                   relative=None):
    """One change of state at EDGE_S, as one short deck of the settling bench writes it.

    relative, where given, maps (time, start in dB over the final gain) to the
    gain over its final value after the edge, in place of an excursion of shape.
    """
    before, after = change
    time = np.arange(0, stop, 1 / (64 * SETTLING_HZ))
    level_db = np.full_like(time, gain_db(before))
    after_edge = time >= EDGE_S
    start_db = gain_db(before) - gain_db(after)
    if relative is None:
        moved = excursion(time[after_edge], EDGE_S, start_db, *shape)
    else:
        moved = relative(time[after_edge], start_db)
    level_db[after_edge] = gain_db(after) + moved
    amplitude = 0.07 * 10 ** (level_db / 20)
    columns = {"v(rx)": amplitude * np.sin(2 * np.pi * SETTLING_HZ * time)}
    for bit in range(5):
        levels = [(0.0, VDD * ((before >> bit) & 1)), (EDGE_S, VDD * ((after >> bit) & 1))]
        columns[f"v(d{bit}_src)"] = steps(time, levels)
    return time, columns


def settling_figures(tmp_path, change, **table):
    time, columns = settling_table(change, **table)
    path = write_table(tmp_path / "settling.txt", time, columns)
    return settling.figures(waveform.read_table(path, settling.COLUMNS), change)


# ------------------------------------------------------------------------------
# settling.py
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("change, shape", [((15, 16), (0.6, 1.5e-9)), ((16, 15), (0.3, 3.0e-9)),
                                           ((0, 31), (0.0, 2.0e-9)), ((31, 0), (0.2, 1.0e-9))])
def test_settling_known_envelope(tmp_path, change, shape):
    values = settling_figures(tmp_path, change, shape=shape)
    before, after = change
    start_db = state_db(before) - state_db(after)
    assert values[f"settle_{before}_{after}_ns"] == pytest.approx(
        1e9 * expected_settle(start_db, *shape), abs=0.05)
    assert values[f"overshoot_{before}_{after}_db"] == pytest.approx(shape[0], abs=0.005)
    assert values[f"dip_{before}_{after}_db"] == pytest.approx(0.0, abs=0.005)
    assert values[f"dip_{before}_{after}_ns"] == 0.0
    assert len(values) == 4


def test_settling_command_line(tmp_path):
    time, columns = settling_table((7, 8), (0.4, 2.5e-9))
    write_table(tmp_path / "settling.txt", time, columns)
    done = run_settling(tmp_path, "--change", "7,8")
    assert done.returncode == 0, done.stderr
    values = printed(done.stdout)
    assert values["overshoot_7_8_db"] == pytest.approx(0.4, abs=0.005)
    assert values["settle_7_8_ns"] == pytest.approx(1e9 * expected_settle(0.5, 0.4, 2.5e-9), abs=0.05)


def test_settling_late_change_prints_its_figure(tmp_path):
    """A change that settles at about 23 ns, in a record of the bench's own length."""
    shape = (0.0, 0.5e-9, 21e-9)
    time, columns = settling_table((15, 16), shape)
    write_table(tmp_path / "settling.txt", time, columns)
    done = run_settling(tmp_path, "--change", "15,16")
    assert done.returncode == 0, done.stderr
    settled_ns = printed(done.stdout)["settle_15_16_ns"]
    assert settled_ns == pytest.approx(1e9 * expected_settle(0.5, *shape), abs=0.05)
    assert 22.5 < settled_ns < 23.5


@pytest.mark.parametrize("change, depth_db, hold", [((16, 15), 7.5, 8e-9), ((15, 16), 7.5, 8e-9),
                                                    ((3, 4), 1.4, 7e-9), ((8, 7), 0.6, 5e-9)])
def test_settling_dip(tmp_path, change, depth_db, hold):
    before, after = change
    start_db = state_db(before) - state_db(after)
    values = settling_figures(tmp_path, change,
                              relative=lambda time, start: trough(time, EDGE_S, start, depth_db, hold))
    assert values[f"dip_{before}_{after}_db"] == pytest.approx(depth_db, abs=0.01)

    # Under the lower end gain by more than 1 dB through the hold and part of each ramp
    bottom = min(start_db, 0.0) - depth_db
    fall = RAMP_S * max(0.0, 1 - (start_db - min(start_db, 0.0) + settling.DIP_DB) / (start_db - bottom))
    rise = RAMP_S * max(0.0, (depth_db - settling.DIP_DB) / -bottom)
    expected_ns = 1e9 * (fall + hold + rise) if depth_db > settling.DIP_DB else 0.0
    assert values[f"dip_{before}_{after}_ns"] == pytest.approx(expected_ns, abs=0.05)
    assert values[f"overshoot_{before}_{after}_db"] == pytest.approx(0.0, abs=0.005)


def test_settling_worst_both_orders():
    first = {"settle_0_31_ns": 12.0, "overshoot_0_31_db": 0.1, "dip_0_31_db": 0.0, "dip_0_31_ns": 0.0,
             "settle_16_15_ns": 9.0, "overshoot_16_15_db": 0.45, "dip_16_15_db": 7.5, "dip_16_15_ns": 9.1}
    last = {"settle_0_31_ns": 7.0, "overshoot_0_31_db": 0.3, "dip_0_31_db": 1.2, "dip_0_31_ns": 10.5,
            "settle_16_15_ns": 14.0, "overshoot_16_15_db": 0.05, "dip_16_15_db": 3.4, "dip_16_15_ns": 2.0}
    assert settling.worst(first) == {"settle_ns": 12.0, "overshoot_db": 0.45, "dip_db": 7.5, "dip_ns": 9.1}
    assert settling.worst(last) == {"settle_ns": 14.0, "overshoot_db": 0.3, "dip_db": 3.4, "dip_ns": 10.5}


def test_settling_worst_needs_pairs():
    with pytest.raises(settling.BenchError, match="no complete set"):
        settling.worst({"settle_0_31_ns": 12.0})
    with pytest.raises(settling.BenchError, match="no complete set"):
        settling.worst({"settle_0_31_ns": 12.0, "overshoot_0_31_db": 0.1, "dip_0_31_db": 0.0})


def test_settling_not_settled(tmp_path):
    with pytest.raises(settling.BenchError, match="not settled"):
        settling_figures(tmp_path, (4, 3), shape=(2.0, 5e-9), stop=EDGE_S + 12e-9)


def test_settling_stuck_pin(tmp_path):
    """d2 never leaves 0, so the pins go from 3 to 0 in place of 3 to 4."""
    time, columns = settling_table((3, 4))
    columns["v(d2_src)"] = np.zeros_like(time)
    path = write_table(tmp_path / "settling.txt", time, columns)
    with pytest.raises(settling.BenchError, match="visit the states 3, 0; expected 3, 4"):
        settling.figures(waveform.read_table(path, settling.COLUMNS), (3, 4))


def test_settling_pins_never_change(tmp_path):
    time, columns = settling_table((1, 2))
    for bit in range(5):
        columns[f"v(d{bit}_src)"] = np.full_like(time, VDD if bit == 0 else 0.0)
    path = write_table(tmp_path / "settling.txt", time, columns)
    with pytest.raises(settling.BenchError, match="never change"):
        settling.figures(waveform.read_table(path, settling.COLUMNS), (1, 2))


def test_settling_step_of_wrong_sign(tmp_path):
    """States 15 and 16 with their gains swapped, as a bit wired backwards gives."""
    with pytest.raises(settling.BenchError, match="expected about"):
        settling_figures(tmp_path, (15, 16), gain_db=lambda state: {15: -8.0, 16: -7.5}[state])


def test_settling_run_cut_short(tmp_path):
    time, columns = settling_table((2, 1), stop=EDGE_S + 4e-9)
    write_table(tmp_path / "settling.txt", time, columns)
    done = run_settling(tmp_path)
    assert done.returncode != 0
    assert "not settled" in done.stderr or "too little run" in done.stderr
    assert done.stdout == ""


def test_settling_missing_pin(tmp_path):
    time, columns = settling_table()
    del columns["v(d3_src)"]
    write_table(tmp_path / "settling.txt", time, columns)
    done = run_settling(tmp_path)
    assert done.returncode != 0
    assert "no column v(d3_src)" in done.stderr
    assert done.stdout == ""


def test_settling_bad_change_argument(tmp_path):
    time, columns = settling_table()
    write_table(tmp_path / "settling.txt", time, columns)
    done = run_settling(tmp_path, "--change", "15")
    assert done.returncode != 0
    assert "not two state numbers" in done.stderr


# ------------------------------------------------------------------------------
# settling_bench.py
# ------------------------------------------------------------------------------

def test_settling_bench_deck(tmp_path, monkeypatch):
    # A project tree of the deck's sources, with the include that make netlist writes
    root = tmp_path / "project"
    (root / "benches").mkdir(parents=True)
    (root / "benches" / "settling.inc").write_text((ROOT / "benches" / "settling.inc").read_text())
    (root / "spice").mkdir()
    for source in (ROOT / "spice").glob("*.spice"):
        (root / "spice" / source.name).write_text(source.read_text())
    (root / "build").mkdir()
    (root / "build" / "diode_series.inc").write_text("* diode series resistance\n")
    monkeypatch.setattr(bench, "ROOT", root)

    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt atten_core rfc com d0 d1 d2 d3 d4 vdd vss\n.ends\n")
    deck = bench.write_deck(tmp_path / "change_7_8", (7, 8), "header.spice", str(netlist),
                            bench.defined_cells(netlist))
    text = deck.read_text()
    lines = text.splitlines()
    assert lines[0] == "Minstep settling from state 7 to 8"
    assert ".param from_state = 7" in text and ".param to_state   = 8" in text
    # The hand-written levels are inlined, less the cell that the netlist supplies
    assert ".subckt minstep " in text and ".subckt atten_core " not in text
    assert "wrdata settling.txt" in text
    assert "* diode series resistance" in text
    assert (deck.parent / ".spiceinit").read_text() == bench.SPICEINIT

    # The timing that the deck sets is the one the harness runs
    assert f".param t_edge     = {bench.EDGE_S * 1e9:.10g}n" in lines
    assert f"set tstep = {bench.STEP_S * 1e12:.10g}p" in lines
    assert f"set tstop = {bench.STOP_S * 1e9:.10g}n" in lines
    assert "tran $tstep $tstop 0 $tstep" in lines
    harness = (ROOT / "benches" / "settling.inc").read_text().splitlines()
    assert not any(line.startswith(".param t_edge") for line in harness)


def test_settling_bench_keeps_a_late_change():
    """A change that misses 20 ns by up to 10 ns still leaves the final value and its drift check."""
    assert bench.STOP_S - bench.EDGE_S >= 30e-9 + 2 * settling.FINAL_CYCLES / settling.RF_HZ - 1e-15
    assert bench.EDGE_S > settling.FINAL_CYCLES / settling.RF_HZ


def test_settling_bench_default_set():
    assert len(set(bench.CHANGES)) == 10
    for before, after in ((0, 31), (1, 2), (3, 4), (7, 8), (15, 16)):
        assert (before, after) in bench.CHANGES and (after, before) in bench.CHANGES


def test_settling_bench_split_in_signoff():
    """The settling and carry benches cover the ten changes between them, 16 to 15 on carry alone."""
    config = tomllib.loads((ROOT / "signoff" / "minstep.toml").read_text())
    benches = {entry["name"]: entry for entry in config["bench"]}
    sets = {}
    for name in ("settling", "carry"):
        words = benches[name]["command"].split()
        assert words[:2] == ["python3", "scripts/settling_bench.py"]
        assert words[2] == "--changes"
        sets[name] = [bench.parse_change(word) for word in words[3:]]
    assert sets["carry"] == [(16, 15)]
    assert len(sets["settling"]) == 9 and (0, 31) in sets["settling"] and (31, 0) in sets["settling"]
    assert sorted(sets["settling"] + sets["carry"]) == sorted(bench.CHANGES)


@pytest.mark.parametrize("word", ["16", "16,15,0", "a,b", "32,0", "4,4", "-1,3"])
def test_settling_bench_bad_change(word):
    with pytest.raises(bench.argparse.ArgumentTypeError):
        bench.parse_change(word)


def test_settling_bench_change_twice(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPTS / "settling_bench.py"), "--changes", "16,15", "16,15"],
                          capture_output=True, text=True, timeout=120, cwd=tmp_path)
    assert done.returncode != 0
    assert "given twice" in done.stderr


@pytest.mark.parametrize("cores, corners, decks, expected", [(8, 5, 9, 1), (8, 2, 9, 4), (8, 1, 9, 8),
                                                            (8, 1, 1, 1), (2, 1, 9, 2), (2, 5, 9, 1),
                                                            (1, 1, 9, 1), (3, 2, 9, 1)])
def test_settling_bench_workers(tmp_path, monkeypatch, cores, corners, decks, expected):
    spec = tmp_path / "spec" / "settling"
    for corner in ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")[:corners]:
        (spec / corner).mkdir(parents=True)
    (spec / "table.md").write_text("a file beside the corners is no corner\n")
    monkeypatch.setattr(bench.os, "sched_getaffinity", lambda pid: set(range(cores)))
    assert bench.workers(spec / "tt", decks) == expected


def test_settling_bench_outside_signoff(tmp_path, monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    done = subprocess.run([sys.executable, str(SCRIPTS / "settling_bench.py")],
                          capture_output=True, text=True, timeout=120, cwd=tmp_path)
    assert done.returncode != 0
    assert "SIGNOFF_DIR is not set" in done.stderr
