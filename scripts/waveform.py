# ------------------------------------------------------------------------------
# waveform.py   Reading and resampling of ngspice waveform dumps
# ------------------------------------------------------------------------------

import argparse
import os
import sys

import numpy as np


class BenchError(Exception):
    """Data that the figures can't be computed from."""


def read_table(path, columns):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = os.fspath(path)
    try:
        with open(path, encoding="ascii") as fid:
            lines = fid.read().splitlines()
    except FileNotFoundError:
        raise BenchError(f"{path}: missing file") from None
    except (OSError, UnicodeDecodeError) as err:
        raise BenchError(f"{path}: can't be read ({err})") from None
    lines = [line for line in lines if line.strip()]
    if not lines:
        raise BenchError(f"{path}: empty file")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise BenchError(f"{path}: line 1 is not a header starting with 'time'")
    missing = [name for name in columns if name not in names]
    if missing:
        raise BenchError(f"{path}: no column {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise BenchError(f"{path}: line {number} holds {len(fields)} values, "
                             f"expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise BenchError(f"{path}: line {number} holds a value that is not a number") from None
    data = np.array(rows)
    if len(data) < 2:
        raise BenchError(f"{path}: fewer than two rows of data")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise BenchError(f"{path}: time runs backwards")

    # Steps below the printed precision of time repeat a time stamp. The last
    # row of each such group is kept.
    keep = np.append(np.diff(data[:, 0]) > 0, True)
    data = data[keep]
    return {name: data[:, names.index(name)] for name in ("time", *columns)}


def resample(time, wave, grid):
    """Piecewise-cubic Hermite interpolation, slopes by second-order differences.

    Linear interpolation of a 3.5 GHz tone between steps of 5 ps loses about
    0.01 dB, and by an amount that follows the local step size.
    """
    slope = np.gradient(wave, time)
    index = np.clip(np.searchsorted(time, grid, side="right") - 1, 0, len(time) - 2)
    width = time[index + 1] - time[index]
    s = (grid - time[index]) / width
    return ((1 + 2 * s) * (1 - s) ** 2 * wave[index] + s * (1 - s) ** 2 * width * slope[index]
            + s ** 2 * (3 - 2 * s) * wave[index + 1] + s ** 2 * (s - 1) * width * slope[index + 1])


def amplitude(time, wave, start, cycles, freq):
    """Peak amplitude at freq over whole cycles from start, by a one-bin DFT."""
    stop = start + cycles / freq
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise BenchError(f"window {start * 1e9:.3f} to {stop * 1e9:.3f} ns lies outside "
                         f"the run ({time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns)")
    points = 64 * cycles
    grid = start + np.arange(points) / (64 * freq)
    samples = resample(time, wave, grid)
    return 2 * abs(np.mean(samples * np.exp(-2j * np.pi * freq * grid)))


def report(script, description, data_file, columns, figures, argv=None, notes=None, with_folder=False):
    """Command line of a post script: read the run folder's dump, print its figures.

    notes, where given, turns the figures into lines printed after them, which
    must not take the form 'name = number'. With with_folder, figures also
    takes the run folder, for scripts that read the deck that was run.
    """
    parser = argparse.ArgumentParser(prog=script, description=description)
    parser.add_argument("folder", help="run folder holding " + data_file)
    args = parser.parse_args(argv)
    try:
        table = read_table(os.path.join(args.folder, data_file), columns)
        values = figures(table, args.folder) if with_folder else figures(table)
    except BenchError as err:
        print(f"{script}: {err}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    for line in notes(values) if notes else []:
        print(line)
    return 0
