# ------------------------------------------------------------------------------
# test_model_bench.py   Tests of the model bench's decks, parameters and parsing
# ------------------------------------------------------------------------------

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import model_bench  # noqa: E402

GRID = np.linspace(3.3e9, 3.8e9, 11)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def test_flatten_inlines_includes_and_drops_supplied_cells(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "benches").mkdir()
    (tmp_path / "spice" / "core.spice").write_text(
        ".subckt core a b\nr1 a b 1\n.ends core\n")
    (tmp_path / "spice" / "top.spice").write_text(
        ".include core.spice\n.subckt ind a b\nl1 a b 1n\n.ends ind\n")
    bench = tmp_path / "benches" / "bench.inc"
    bench.write_text(".include ../spice/top.spice\nx1 p q core\n.end\n")

    lines = model_bench.flatten(bench, {"core"})

    assert lines == [".subckt ind a b", "l1 a b 1n", ".ends ind", "x1 p q core"]


def test_flatten_keeps_cells_not_supplied(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(".subckt core a b\nr1 a b 1\n.ends\n")
    assert model_bench.flatten(deck, {"other"}) == [".subckt core a b", "r1 a b 1", ".ends"]


def test_flatten_fails_on_a_missing_include(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(".include nowhere.spice\n")
    with pytest.raises(model_bench.BenchError, match="nowhere.spice: missing file"):
        model_bench.flatten(deck, set())


def test_defined_cells_reads_through_quoted_includes(tmp_path):
    (tmp_path / "core.spice").write_text(".SUBCKT Core a b\n.ends\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(f'.include "{tmp_path / "core.spice"}"\n.subckt spdt c t r\n.ends spdt\n')
    assert model_bench.defined_cells(cells) == {"core", "spdt"}


def test_every_harness_exists_and_writes_its_blocks():
    root = model_bench.ROOT
    written = set()
    for _, harness, _ in model_bench.RUNS:
        text = (root / harness).read_text()
        written.update(word.split(".s2p")[0] for word in text.split() if ".s2p" in word)
    for block in model_bench.BLOCKS:
        stem = "core_{$state}" if block.startswith("core_") else block
        assert stem in written, block


# ------------------------------------------------------------------------------
# Parameter set
# ------------------------------------------------------------------------------

def write_s2p(path, s):
    rows = ["# Hz S RI R 50"]
    for f, m in zip(GRID, s):
        values = (m[0, 0], m[1, 0], m[0, 1], m[1, 1])
        rows.append(f"{f:.10e} " + " ".join(f"{x.real:.10e} {x.imag:.10e}" for x in values))
    path.write_text("\n".join(rows) + "\n")


def test_params_hold_every_block_in_order_with_touchstone_columns(tmp_path):
    expected = {}
    for index, block in enumerate(model_bench.BLOCKS):
        s = np.zeros((len(GRID), 2, 2), dtype=complex)
        s[:, 0, 0] = 0.1 + 0.01j * index
        s[:, 1, 0] = 0.5 - 0.02j
        s[:, 0, 1] = 0.4 + 0.03j
        s[:, 1, 1] = -0.2 + 0.001j * index
        write_s2p(tmp_path / f"{block}.s2p", s)
        expected[block] = s
    out = tmp_path / "minstep.params"

    model_bench.write_params(tmp_path, "tt", out)

    lines = [line for line in out.read_text().splitlines() if not line.startswith("#")]
    assert lines[:3] == ["minstep_params 1", "corner tt", "points 11"]
    assert lines[-1] == "end"
    blocks = [line.split()[1] for line in lines if line.startswith("block ")]
    assert blocks == list(model_bench.BLOCKS)
    first = lines[lines.index("block spdt_rx") + 1].split()
    values = [float(x) for x in first]
    s = expected["spdt_rx"][0]
    assert values[0] == pytest.approx(3.3e9)
    assert values[1:] == pytest.approx([s[0, 0].real, s[0, 0].imag, s[1, 0].real, s[1, 0].imag,
                                        s[0, 1].real, s[0, 1].imag, s[1, 1].real, s[1, 1].imag])


def test_params_fail_on_a_missing_block(tmp_path):
    with pytest.raises(Exception, match="core_00.s2p: missing file"):
        model_bench.write_params(tmp_path, "tt", tmp_path / "minstep.params")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def write_path(folder, mode, atten_db, phase_deg):
    """One-point Touchstone files of the path at 3.5 GHz, S21 of loss 3.5 dB + atten."""
    for k in range(model_bench.STATES):
        s21 = 10 ** (-(3.5 + atten_db[k]) / 20) * np.exp(1j * np.radians(-30 + phase_deg[k]))
        values = (0.1 + 0j, s21, s21, 0.1 + 0j)
        (folder / f"{mode}_{k:02d}.s2p").write_text(
            "# Hz S RI R 50\n3.5e9 " + " ".join(f"{x.real:.12e} {x.imag:.12e}" for x in values) + "\n")


def model_sweep(atten_db, phase_deg, points=1, rl_db=15.0):
    """A model sweep as read_sweep returns it, flat over frequency."""
    sweep = {}
    for mode in model_bench.MODES:
        rows = np.zeros((model_bench.STATES, points, len(model_bench.COLUMNS)))
        for k in range(model_bench.STATES):
            rows[k, :] = (-3.5 - atten_db[mode][k], -30 + phase_deg[mode][k],
                          -3.5 - atten_db[mode][k], -30 + phase_deg[mode][k], -rl_db, -rl_db)
        sweep[mode] = rows
    return sweep


def test_model_relative_reads_gain_and_phase_of_s21():
    atten = {mode: 0.5 * np.arange(32) for mode in model_bench.MODES}
    phase = {"tx": np.arange(32.0), "rx": -np.arange(32.0)}
    sweep = model_sweep(atten, phase)
    sweep["tx"][:, 0, model_bench.COLUMNS.index("s12_db")] = 99.0
    relative_atten, relative_phase = model_bench.model_relative(sweep, "rx", 0)
    assert relative_atten == pytest.approx(0.5 * np.arange(32))
    assert relative_phase == pytest.approx(-np.arange(32.0))
    relative_atten, _ = model_bench.model_relative(sweep, "tx", 0)
    assert relative_atten == pytest.approx(0.5 * np.arange(32))


@pytest.mark.parametrize("worst_mode", ["tx", "rx"])
def test_figures_take_the_largest_difference_of_either_mode(tmp_path, worst_mode):
    ideal = 0.5 * np.arange(32)
    flat = np.zeros(32)
    for mode in model_bench.MODES:
        write_path(tmp_path, mode, ideal, flat)
    model_atten = {mode: ideal.copy() for mode in model_bench.MODES}
    model_atten["tx"][5] += 0.05
    model_atten["rx"][9] -= 0.05
    model_atten[worst_mode][20] += 0.15
    model_phase = {mode: flat.copy() for mode in model_bench.MODES}
    model_phase[worst_mode][3] = 2.0
    check = model_sweep(model_atten, model_phase)
    sweep = model_sweep(model_atten, model_phase, points=model_bench.SWEEP_POINTS)

    values = model_bench.figures(tmp_path, check, sweep)

    assert values["error_db"] == pytest.approx(0.15, abs=1e-6)
    assert values["phase_error_deg"] == pytest.approx(2.0, abs=1e-6)
    assert values["rms_phase_deg"] == pytest.approx(2.0 / np.sqrt(32), abs=1e-9)
    expected_amp = np.sqrt((0.15 ** 2 + 0.05 ** 2) / 32)
    assert values["rms_amp_db"] == pytest.approx(expected_amp, abs=1e-9)
    assert values["rl_db"] == pytest.approx(15.0)
    compare = (tmp_path / "compare.csv").read_text().splitlines()
    assert len(compare) == 65
    assert compare[0].startswith("mode,state,model_atten_db,transistor_atten_db")


def test_figures_fail_without_the_path_runs(tmp_path):
    sweep = model_sweep({m: np.zeros(32) for m in model_bench.MODES},
                        {m: np.zeros(32) for m in model_bench.MODES})
    with pytest.raises(Exception, match="tx_00.s2p: missing file"):
        model_bench.figures(tmp_path, sweep, sweep)
