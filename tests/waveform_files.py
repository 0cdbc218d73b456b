# ------------------------------------------------------------------------------
# waveform_files.py   Script loader and waveform writer for the tests
# ------------------------------------------------------------------------------

import importlib.util
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
SCRIPTS = ROOT / "scripts"
sys.path.insert(0, str(SCRIPTS))


def load(name):
    spec = importlib.util.spec_from_file_location(name, SCRIPTS / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_table(path, time, columns):
    """A waveform file as ngspice's wrdata writes it with wr_singlescale and wr_vecnames."""
    names = ["time", *columns]
    data = np.column_stack([time, *columns.values()])
    lines = [" ".join(f"{name:<17}" for name in names)]
    lines += [" ".join(f"{value: .10e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")
    return path
