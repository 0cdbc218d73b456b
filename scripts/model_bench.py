#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_bench.py   Block runs, the model and the path on transistors
# ------------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sparams                                      # noqa: E402
from model_sweep import (COLUMNS, MODES, STATES,    # noqa: E402
                         ModelRunError, compile_model, read_sweep, run_model)

ROOT = Path(__file__).resolve().parents[1]
BAND = (3.3e9, 3.8e9, 11)                           # block grid, as the sparams bench
CHECK_HZ = 3.5e9                                    # model against transistors
SWEEP_POINTS = 51                                   # model's band sweep, 10 MHz
BLOCKS = tuple(f"core_{k:02d}" for k in range(STATES)) + (
    "ind_rfc", "ind_com", "spdt_tx", "spdt_rx")
RUNS = (
    ("core", "benches/model_core.inc", BAND),
    ("shunts", "benches/model_shunts.inc", BAND),
    ("spdt", "benches/model_spdt.inc", BAND),
    ("path", "benches/sweep_states.inc", (CHECK_HZ, CHECK_HZ, 1)),
)
PARAMS_FILE = "minstep.params"
S21_DB, S21_DEG, S11_DB, S22_DB = (COLUMNS.index(name) for name in
                                   ("s21_db", "s21_deg", "s11_db", "s22_db"))

# The same settings as signoff's own runs. Without them the xschem symbol's m=1
# replaces the kit resistor model's inner m=0.5 and doubles the poly
# capacitance of every res_high_po.
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""
NGSPICE_ERROR = re.compile(r"^\s*(error|fatal)\b", re.IGNORECASE)


class BenchError(Exception):
    """A run or a result that the figures can't be taken from."""


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def defined_cells(netlist):
    """Names of the subcircuits that the cells' netlist defines, includes too."""
    names = set()
    for line in flatten(Path(netlist), set()):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            names.add(words[1].lower())
    return names


def flatten(path, drop):
    """Lines of a SPICE file with its .include files inlined.

    Subcircuits named in drop are left out, as signoff drops a deck's own copy
    of a cell that it supplies. Relative includes are read from the including
    file's folder.
    """
    if not path.is_file():
        raise BenchError(f"{path}: missing file")
    lines = []
    skipping = False
    for raw in path.read_text().splitlines():
        words = raw.split()
        key = words[0].lower() if words else ""
        if key == ".subckt" and len(words) > 1 and words[1].lower() in drop:
            skipping = True
        if skipping:
            if key == ".ends":
                skipping = False
            continue
        if key == ".include" and len(words) > 1:
            target = Path(words[1].strip("\"'"))
            if not target.is_absolute():
                target = path.parent / target
            lines.extend(flatten(target, drop))
            continue
        if key == ".end":
            continue
        lines.append(raw)
    return lines


def write_deck(folder, name, harness, grid, header, netlist, drop):
    """Write one run's deck; return its path."""
    start, stop, points = grid
    lines = [f"Minstep model bench, {name}",
             f".include {header}",
             f".include {netlist}",
             ".control",
             f"set points = {points}",
             f"set fstart = {start:.10g}",
             f"set fstop = {stop:.10g}",
             ".endc"]
    lines += flatten(ROOT / harness, drop)
    lines.append(".end")
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def run_ngspice(folder, deck):
    """Run one deck in folder; a non-zero exit or an error line fails."""
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if NGSPICE_ERROR.match(line)]
    if result.returncode != 0 or errors:
        reason = errors[0].strip() if errors else f"exit status {result.returncode}"
        raise BenchError(f"{deck.name}: ngspice failed ({reason}); see {log}")


# ------------------------------------------------------------------------------
# Parameter set
# ------------------------------------------------------------------------------

def band_grid():
    start, stop, points = BAND
    return np.linspace(start, stop, points)


def write_params(folder, corner, out):
    """Write the model's parameter set from the block runs' Touchstone files."""
    grid = band_grid()
    lines = ["# Minstep real-number model parameters",
             f"# Written by scripts/model_bench.py from block runs at corner {corner}:",
             "# the drawn core extracted, the shunt inductors, the T/R switch and",
             "# its driver as schematics. S-parameters referred to 50 ohm, port 1",
             "# toward RFC; each line is f S11 S21 S12 S22 as real imaginary.",
             "minstep_params 1",
             f"corner {corner}",
             f"points {len(grid)}"]
    for block in BLOCKS:
        s = sparams.read_s2p(folder / f"{block}.s2p", grid)
        lines.append(f"block {block}")
        for f, m in zip(grid, s):
            values = (m[0, 0], m[1, 0], m[0, 1], m[1, 1])
            numbers = " ".join(f"{x.real:.12e} {x.imag:.12e}" for x in values)
            lines.append(f"{f:.10e} {numbers}")
    lines.append("end")
    out.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def model_relative(sweep, mode, index):
    """Relative attenuation (dB) and phase (deg) of every state at one sweep point."""
    gain = sweep[mode][:, index, S21_DB]
    phase = sweep[mode][:, index, S21_DEG]
    return gain[0] - gain, sparams.wrap_deg(phase - phase[0])


def figures(folder, check, sweep):
    """The bench's figures; also writes compare.csv for the datasheet."""
    paths = sparams.read_set(folder, (CHECK_HZ,), MODES, STATES)
    rows = ["mode,state,model_atten_db,transistor_atten_db,model_phase_deg,transistor_phase_deg"]
    error_db, error_deg = 0.0, 0.0
    for mode in MODES:
        atten, phase = sparams.relative(paths[mode])
        model_atten, model_phase = model_relative(check, mode, 0)
        error_db = max(error_db, float(np.max(np.abs(model_atten - atten[:, 0]))))
        error_deg = max(error_deg, float(np.max(np.abs(
            sparams.wrap_deg(model_phase - phase[:, 0])))))
        for k in range(STATES):
            rows.append(f"{mode},{k},{model_atten[k]:.6f},{atten[k, 0]:.6f},"
                        f"{model_phase[k]:.5f},{phase[k, 0]:.5f}")
    (folder / "compare.csv").write_text("\n".join(rows) + "\n")

    # Errors of the model over the band, with the sparams bench's definitions
    rms_amp, rms_phase, rl = 0.0, 0.0, np.inf
    ideal = sparams.STEP_DB * np.arange(STATES)
    for mode in MODES:
        for index in range(SWEEP_POINTS):
            atten, phase = model_relative(sweep, mode, index)
            rms_amp = max(rms_amp, float(np.sqrt(np.mean((atten - ideal) ** 2))))
            rms_phase = max(rms_phase, float(np.sqrt(np.mean(phase ** 2))))
        rl = min(rl, float(-np.max(sweep[mode][:, :, [S11_DB, S22_DB]])))
    return {"error_db": error_db, "phase_error_deg": error_deg,
            "rms_amp_db": rms_amp, "rms_phase_deg": rms_phase, "rl_db": rl}


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"{name} is not set; the bench runs under signoff")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="model_bench.py",
        description="Model bench: block runs, the model in Icarus, the path on transistors")
    parser.parse_args(argv)
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        corner = environment("SIGNOFF_CORNER")
        (folder / ".spiceinit").write_text(SPICEINIT)
        drop = defined_cells(netlist)
        for name, harness, grid in RUNS:
            deck = write_deck(folder, name, harness, grid, header, netlist, drop)
            run_ngspice(folder, deck)
        params = folder / PARAMS_FILE
        write_params(folder, corner, params)
        binary = compile_model(ROOT / "model", folder)
        check = read_sweep(run_model(binary, params, folder / "model_check.txt",
                                     CHECK_HZ, CHECK_HZ, 1), (CHECK_HZ,))
        sweep = read_sweep(run_model(binary, params, folder / "model_sweep.txt",
                                     BAND[0], BAND[1], SWEEP_POINTS),
                           np.linspace(BAND[0], BAND[1], SWEEP_POINTS))
        values = figures(folder, check, sweep)
    except (BenchError, ModelRunError, sparams.SparamsError) as err:
        sys.stderr.write(f"model_bench: error: {err}\n")
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
