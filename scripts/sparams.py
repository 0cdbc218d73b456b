#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# sparams.py   Figures of the S-parameter bench from Touchstone files
# ------------------------------------------------------------------------------

import argparse
import io
import math
import os
import sys

import numpy as np
import skrf

STEP_DB = 0.5                   # ideal attenuation step
FREQ_TOL_HZ = 1.0               # a file's frequency matches the grid within this
MODES = ("tx", "rx")
KNOWN_MODES = MODES + ("core",)   # core: the attenuator core alone, RFC to COM
BAND_GRID_HZ = tuple(3.3e9 + 50e6 * i for i in range(11))
FIGURES = ("rms_amp_db", "rms_phase_deg", "il_db", "rl_db",
           "min_step_db", "step_15_16_db")


class SparamsError(Exception):
    """A file or an argument that the figures can't be computed from."""


# ------------------------------------------------------------------------------
# Reading one Touchstone file
# ------------------------------------------------------------------------------

def _check_option_line(path, lineno, tokens):
    """Accept an option line only for S-parameters referred to 50 ohm."""
    units = {"hz", "khz", "mhz", "ghz"}
    formats = {"ri", "ma", "db"}
    words = [t.lower() for t in tokens[1:]]
    i = 0
    while i < len(words):
        word = words[i]
        if word == "r":
            if i + 1 >= len(words):
                raise SparamsError(f"{path}: line {lineno}: option line has R without a value")
            try:
                ref = float(words[i + 1])
            except ValueError:
                raise SparamsError(f"{path}: line {lineno}: option line reference "
                                   f"'{tokens[i + 2]}' is not a number") from None
            if ref != 50.0:
                raise SparamsError(f"{path}: line {lineno}: reference is {ref:g} ohm, expected 50")
            i += 2
            continue
        if word in {"y", "z", "h", "g"}:
            raise SparamsError(f"{path}: line {lineno}: holds {word.upper()}-parameters, "
                               "expected S")
        if word not in units | formats | {"s"}:
            raise SparamsError(f"{path}: line {lineno}: unknown option '{tokens[i + 1]}'")
        i += 1


def _check_text(path, text):
    """Check the lines of a Touchstone 2-port text; return its data-row count.

    skrf reads a row split over two lines as one row, names a row cut short
    only by a numpy reshape error, and reads a file with no option line with
    Touchstone's defaults (GHz, MA). Every line is therefore checked here
    first, so that each fault is named with its file and line.
    """
    option_seen = False
    rows = 0
    for lineno, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("!", 1)[0].strip()
        if not line:
            continue
        tokens = line.split()
        if line.startswith("#"):
            if option_seen:
                raise SparamsError(f"{path}: line {lineno}: second option line")
            if rows:
                raise SparamsError(f"{path}: line {lineno}: option line after data")
            if tokens[0] != "#":
                tokens = ["#", tokens[0][1:]] + tokens[1:]
            _check_option_line(path, lineno, tokens)
            option_seen = True
            continue
        if line.startswith("["):
            raise SparamsError(f"{path}: line {lineno}: Touchstone 2.0 keyword "
                               f"'{tokens[0]}' is not read; expected version 1 data")
        if not option_seen:
            raise SparamsError(f"{path}: line {lineno}: data before the option line")
        if len(tokens) != 9:
            raise SparamsError(f"{path}: line {lineno}: holds {len(tokens)} values, "
                               "expected 9 (frequency and 4 complex S-parameters)")
        for token in tokens:
            try:
                value = float(token)
            except ValueError:
                raise SparamsError(f"{path}: line {lineno}: '{token}' is not a number") from None
            if not math.isfinite(value):
                raise SparamsError(f"{path}: line {lineno}: value '{token}' is not finite")
        rows += 1
    if not option_seen:
        raise SparamsError(f"{path}: no option line (expected '# Hz S RI R 50')")
    if rows == 0:
        raise SparamsError(f"{path}: no data rows")
    return rows


def _check_grid(path, freqs, grid):
    """Check that the file's frequencies are the grid, point for point."""
    if len(freqs) == len(grid) and np.all(np.abs(freqs - grid) <= FREQ_TOL_HZ):
        return
    missing = [g for g in grid if not np.any(np.abs(freqs - g) <= FREQ_TOL_HZ)]
    extra = [f for f in freqs if not np.any(np.abs(grid - f) <= FREQ_TOL_HZ)]
    if missing:
        what = "missing frequency " + ", ".join(f"{g / 1e9:.9g} GHz" for g in missing)
    elif extra:
        what = "extra frequency " + ", ".join(f"{f / 1e9:.9g} GHz" for f in extra)
    else:
        what = "frequencies repeated or out of order"
    raise SparamsError(f"{path}: {what} (holds {len(freqs)} points, "
                       f"expected the {len(grid)}-point grid)")


def read_s2p(path, grid):
    """Read a Touchstone 2-port file; return S of shape (frequencies, 2, 2).

    S[:, i, j] is S(i+1)(j+1): S[:, 1, 0] is S21, from port 1 (RFC) to port 2.
    Raises SparamsError naming the file and the fault.
    """
    path = os.fspath(path)
    grid = np.asarray(grid, dtype=float)
    if not os.path.exists(path):
        raise SparamsError(f"{path}: missing file")
    try:
        with open(path, encoding="ascii") as fid:
            text = fid.read()
    except (OSError, UnicodeDecodeError) as err:
        reason = " ".join(str(err).split())
        raise SparamsError(f"{path}: can't be read ({reason})") from None
    if not text.strip():
        raise SparamsError(f"{path}: empty file")
    rows = _check_text(path, text)

    # The lines are checked; skrf reads the same text for the option line's
    # units and format and for Touchstone's S11 S21 S12 S22 order of 2-ports.
    fid = io.StringIO(text)
    fid.name = path
    try:
        net = skrf.Network(fid)
    except Exception as err:  # skrf raises several kinds on a bad file
        reason = " ".join(str(err).split())
        raise SparamsError(f"{path}: not read as Touchstone ({reason})") from None
    if net.s.shape != (rows, 2, 2) or len(net.f) != rows:
        raise SparamsError(f"{path}: read as {net.s.shape} S-parameters "
                           f"from {rows} data rows, expected ({rows}, 2, 2)")
    if not np.all(np.isfinite(net.s)):
        raise SparamsError(f"{path}: an S-parameter is not finite")
    _check_grid(path, np.asarray(net.f, dtype=float), grid)
    zero = np.flatnonzero(net.s[:, 1, 0] == 0)
    if zero.size:
        raise SparamsError(f"{path}: S21 is zero at {net.f[zero[0]] / 1e9:.9g} GHz")
    return np.array(net.s, dtype=complex)


def read_set(folder, grid, modes=MODES, states=32):
    """Read every mode and state; return {mode: S of shape (states, freqs, 2, 2)}."""
    if not os.path.isdir(folder):
        raise SparamsError(f"{folder}: not a folder")
    sets = {}
    for mode in modes:
        sets[mode] = np.stack([read_s2p(os.path.join(folder, f"{mode}_{k:02d}.s2p"), grid)
                               for k in range(states)])
    return sets


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def wrap_deg(angle):
    """Wrap degrees to (-180, 180]."""
    return 180.0 - np.mod(180.0 - np.asarray(angle, dtype=float), 360.0)


def relative(s):
    """Relative attenuation (dB) and phase (deg) of every state to state 0.

    s has shape (states, freqs, 2, 2). Returns A and p of shape (states, freqs):
    A_k = 20 log10|S21_0| - 20 log10|S21_k|, positive for loss, and
    p_k = angle(S21_k) - angle(S21_0) wrapped to (-180, 180].
    """
    s21 = s[:, :, 1, 0]
    with np.errstate(divide="ignore"):
        mag_db = 20.0 * np.log10(np.abs(s21))
    atten = mag_db[0] - mag_db
    phase = wrap_deg(np.degrees(np.angle(s21)) - np.degrees(np.angle(s21[0])))
    return atten, phase


def figures(sets):
    """The bench's figures from {mode: S of shape (states, freqs, 2, 2)}.

    The RMS errors are those of the Zhuge thesis, section 2.6.3, equation 2-20,
    over every state, so the reference state counts with an error of zero.
    """
    if not sets:
        raise SparamsError("no mode to take the figures from")
    rms_amp, rms_phase, il, rl, min_step, step_15_16 = [], [], [], [], [], []
    for mode, s in sets.items():
        states = s.shape[0]
        if states < 17:
            raise SparamsError(f"{mode}: {states} states, at least 17 are needed "
                               "for the 15 to 16 step")
        atten, phase = relative(s)
        ideal = STEP_DB * np.arange(states)[:, None]
        rms_amp.append(np.sqrt(np.sum((atten - ideal) ** 2, axis=0) / states))
        rms_phase.append(np.sqrt(np.sum(phase ** 2, axis=0) / states))
        with np.errstate(divide="ignore"):
            il.append(-20.0 * np.log10(np.abs(s[0, :, 1, 0])))
            rl.append(-20.0 * np.log10(np.abs(s[:, :, 0, 0])))
            rl.append(-20.0 * np.log10(np.abs(s[:, :, 1, 1])))
        steps = np.diff(atten, axis=0)
        min_step.append(steps)
        step_15_16.append(steps[15])
    values = {
        "rms_amp_db": max(np.max(x) for x in rms_amp),
        "rms_phase_deg": max(np.max(x) for x in rms_phase),
        "il_db": max(np.max(x) for x in il),
        "rl_db": min(np.min(x) for x in rl),
        "min_step_db": min(np.min(x) for x in min_step),
        "step_15_16_db": min(np.min(x) for x in step_15_16),
    }
    for name, value in values.items():
        if not math.isfinite(value):
            raise SparamsError(f"{name} is not finite (an S-parameter of zero magnitude)")
    return {name: float(values[name]) for name in FIGURES}


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

class _Parser(argparse.ArgumentParser):
    def error(self, message):
        sys.stderr.write(f"sparams: error: {message}\n")
        sys.exit(2)


def parse_freqs(text):
    """A comma-separated list of increasing frequencies in Hz."""
    try:
        freqs = [float(x) for x in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a comma-separated list "
                                         "of numbers") from None
    if not all(math.isfinite(f) and f > 0 for f in freqs):
        raise argparse.ArgumentTypeError(f"'{text}' holds a frequency that is not positive")
    if any(b - a <= FREQ_TOL_HZ for a, b in zip(freqs, freqs[1:])):
        raise argparse.ArgumentTypeError(f"'{text}' is not increasing")
    return tuple(freqs)


def parse_modes(text):
    """A comma-separated list of tx, rx and core."""
    modes = tuple(text.split(","))
    if not modes or any(m not in KNOWN_MODES for m in modes) or len(set(modes)) != len(modes):
        raise argparse.ArgumentTypeError(f"'{text}' is not a list of distinct modes from tx,rx,core")
    return modes


def parse_states(text):
    """The number of states, enough to hold the 15 to 16 step."""
    try:
        states = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a whole number") from None
    if not 17 <= states <= 100:
        raise argparse.ArgumentTypeError(f"{states} states: from 17 (for the 15 to 16 step) "
                                         "to 100 (two-digit file names)")
    return states


def main(argv=None):
    parser = _Parser(prog="sparams.py",
                     description="Figures of the S-parameter bench from Touchstone files")
    parser.add_argument("folder", metavar="DIR",
                        help="folder of MODE_NN.s2p files (tx, rx or core)")
    parser.add_argument("--freqs", type=parse_freqs, default=BAND_GRID_HZ,
                        help="frequency grid in Hz, comma-separated "
                             "(default 3.3 to 3.8 GHz in 50 MHz steps)")
    parser.add_argument("--modes", type=parse_modes, default=MODES,
                        help="modes, comma-separated (default tx,rx)")
    parser.add_argument("--states", type=parse_states, default=32,
                        help="number of states (default 32)")
    args = parser.parse_args(argv)
    try:
        values = figures(read_set(args.folder, args.freqs, args.modes, args.states))
    except SparamsError as err:
        sys.stderr.write(f"sparams: error: {err}\n")
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
