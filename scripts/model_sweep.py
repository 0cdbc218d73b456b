# ------------------------------------------------------------------------------
# model_sweep.py   Runs the real-number model in Icarus and reads its sweep
# ------------------------------------------------------------------------------

import math
import subprocess
from pathlib import Path

import numpy as np

MODES = ("tx", "rx")
STATES = 32
MODEL_SOURCES = ("minstep.sv", "sweep_tb.sv")
COLUMNS = ("s21_db", "s21_deg", "s12_db", "s12_deg", "s11_db", "s22_db")


class ModelRunError(Exception):
    """A model run, or an output of it, that can't be used."""


# ------------------------------------------------------------------------------
# Icarus
# ------------------------------------------------------------------------------

def run_tool(command, what):
    try:
        return subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise ModelRunError(f"{command[0]} is not installed; it {what}") from None


def compile_model(model, work):
    """Compile the model and its sweep bench from the folder model; return the vvp file."""
    binary = Path(work) / "minstep.vvp"
    binary.unlink(missing_ok=True)
    result = run_tool(["iverilog", "-g2012", "-o", str(binary),
                       *(str(Path(model) / name) for name in MODEL_SOURCES)], "compiles the model")
    if result.returncode != 0 or not binary.is_file():
        reason = result.stderr.strip() or result.stdout.strip() or f"exit status {result.returncode}"
        raise ModelRunError(f"iverilog failed on {model}: {reason}")
    return binary


def run_model(binary, params, out, start, stop, points):
    """Sweep one parameter set; write the model's output to out and return it."""
    out = Path(out)
    result = run_tool(["vvp", "-n", str(binary), f"+params={params}",
                       f"+fstart={start:.10g}", f"+fstop={stop:.10g}",
                       f"+points={points}"], "runs the model")
    out.write_text(result.stdout)
    out.with_suffix(".err").write_text(result.stderr)
    if result.returncode != 0:
        said = [line.strip() for line in (result.stdout + result.stderr).splitlines()
                if "fatal" in line.lower() or "error" in line.lower()]
        reason = said[0] if said else f"exit status {result.returncode}"
        raise ModelRunError(f"the model stopped on {params} ({reason}); see {out}")
    return out


# ------------------------------------------------------------------------------
# Reading the model's output
# ------------------------------------------------------------------------------

def read_sweep(path, freqs):
    """Read one sweep; return {mode: array (states, freqs, columns)}.

    Columns are COLUMNS. Every line that is not a # header must be one point
    of one state, the tx lines before the rx lines, each state's points on
    the grid freqs in order.
    """
    path = Path(path)
    freqs = np.asarray(freqs, dtype=float)
    tol = 0.01 * (freqs[1] - freqs[0]) if len(freqs) > 1 else 1.0
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as err:
        raise ModelRunError(f"{path}: can't be read ({err})") from None
    points = {(mode, k): [] for mode in MODES for k in range(STATES)}
    last_mode = 0
    for lineno, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        where = f"{path}: line {lineno}"
        if len(words) != 3 + len(COLUMNS):
            raise ModelRunError(f"{where}: holds {len(words)} fields, expected "
                                f"{3 + len(COLUMNS)}: '{line.strip()}'")
        mode, state = words[0], words[1]
        if mode not in MODES:
            raise ModelRunError(f"{where}: mode '{mode}' is not tx or rx")
        if not state.isdigit() or int(state) >= STATES:
            raise ModelRunError(f"{where}: state '{state}' is not 0 to {STATES - 1}")
        if MODES.index(mode) < last_mode:
            raise ModelRunError(f"{where}: a {mode} line after the {MODES[last_mode]} lines")
        last_mode = MODES.index(mode)
        try:
            numbers = [float(x) for x in words[2:]]
        except ValueError:
            raise ModelRunError(f"{where}: a field is not a number: '{line.strip()}'") from None
        if not all(math.isfinite(x) for x in numbers):
            raise ModelRunError(f"{where}: a value is not finite: '{line.strip()}'")
        rows = points[(mode, int(state))]
        if len(rows) >= len(freqs) or abs(numbers[0] - freqs[len(rows)]) > tol:
            raise ModelRunError(f"{where}: {mode} state {state} at {numbers[0] / 1e9:.6g} GHz, "
                                f"off the {len(freqs)}-point grid or repeated")
        rows.append(numbers[1:])
    for (mode, k), rows in points.items():
        if not rows:
            raise ModelRunError(f"{path}: {mode} state {k} is missing")
        if len(rows) != len(freqs):
            raise ModelRunError(f"{path}: {mode} state {k} holds {len(rows)} of "
                                f"{len(freqs)} frequencies")
    return {mode: np.array([points[(mode, k)] for k in range(STATES)]) for mode in MODES}
