#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# noise.py   Noise figure against available loss, RX to RFC
# ------------------------------------------------------------------------------

import argparse
import math
import os
import sys

from waveform import BenchError

BOLTZMANN = 1.380649e-23
T0_K = 290.0
SOURCE_OHMS = 50.0
STATES = {"ref": 0, "31": 31}


def single_row(folder, name, what):
    """The values of a wrdata file holding a header and one frequency point."""
    path = os.path.join(folder, name)
    try:
        with open(path, encoding="ascii") as fid:
            lines = [line.split() for line in fid.read().splitlines() if line.strip()]
    except FileNotFoundError:
        raise BenchError(f"{path}: missing file") from None
    if len(lines) != 2 or len(lines[1]) != len(what):
        raise BenchError(f"{path}: expected a header and one row of {', '.join(what)}")
    try:
        values = [float(word) for word in lines[1]]
    except ValueError:
        raise BenchError(f"{path}: a value is not a number") from None
    if not all(math.isfinite(value) for value in values):
        raise BenchError(f"{path}: a value is not finite")
    return values


def complex_point(folder, name):
    _, real, imag = single_row(folder, name, ("frequency", "real", "imaginary"))
    return complex(real, imag)


def state_figures(folder, state, temp_c):
    """(noise figure at T0, noise figure at the circuit's temperature, available loss), dB.

    The first is referred to the standard 290 K, the second to the circuit's
    own temperature, at which a passive path's noise figure equals its
    available loss.
    """
    s21 = complex_point(folder, f"s21_{state}.txt")
    s22 = complex_point(folder, f"s22_{state}.txt")
    _, _, inoise = single_row(folder, f"noise_{state}.txt", ("frequency", "onoise", "inoise"))
    if not 0 < abs(s21) < 1 or not abs(s22) < 1:
        raise BenchError(f"state {state}: |S21| = {abs(s21):.4g} and |S22| = {abs(s22):.4g} "
                         f"are not those of a passive path")
    added = inoise ** 2
    if added <= 0:
        raise BenchError(f"state {state}: the circuit makes no noise")
    temp_k = temp_c + 273.15
    nf_t0 = 10 * math.log10(1 + added / (4 * BOLTZMANN * T0_K * SOURCE_OHMS))
    nf_own = 10 * math.log10(1 + added / (4 * BOLTZMANN * temp_k * SOURCE_OHMS))
    avail_loss = -20 * math.log10(abs(s21)) + 10 * math.log10(1 - abs(s22) ** 2)
    return nf_t0, nf_own, avail_loss


def passive_nf(avail_loss_db, temp_c):
    """Noise figure at 290 K of a passive path of this available loss at temp_c."""
    loss = 10 ** (avail_loss_db / 10)
    return 10 * math.log10(1 + (loss - 1) * (temp_c + 273.15) / T0_K)


def figures(folder, temp_c):
    values, gaps = {}, []
    for label, state in STATES.items():
        nf_t0, nf_own, avail_loss = state_figures(folder, state, temp_c)
        values[f"nf_{label}_db"] = nf_t0
        values[f"avail_loss_{label}_db"] = avail_loss
        values[f"nf_passive_{label}_db"] = passive_nf(avail_loss, temp_c)
        values[f"nf_gap_{label}_db"] = nf_own - avail_loss
        gaps.append(abs(nf_own - avail_loss))
    values["nf_gap_db"] = max(gaps)
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="noise.py", description="Noise figure of the noise bench")
    parser.add_argument("folder", help="run folder of the noise bench")
    args = parser.parse_args(argv)
    try:
        temp = os.environ.get("SIGNOFF_TEMP", "")
        if not temp:
            raise BenchError("SIGNOFF_TEMP is not set; the script runs under signoff")
        try:
            temp_c = float(temp)
        except ValueError:
            raise BenchError(f"SIGNOFF_TEMP = {temp} is not a number") from None
        values = figures(args.folder, temp_c)
    except BenchError as err:
        print(f"noise.py: {err}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
