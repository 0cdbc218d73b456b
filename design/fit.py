# ------------------------------------------------------------------------------
# fit.py   Least-squares fit of the bit sizes and inductors
# ------------------------------------------------------------------------------

import os
import re
import sys

import numpy as np
from scipy.optimize import least_squares

import nodal

HERE = os.path.dirname(os.path.abspath(__file__))
CORNERS = ("tt", "ss_hot", "ff_cold")
KEYS = ("series", "shunt", "always_on", "r1", "r2", "cc")
IDEAL = 0.5 * np.arange(32)[:, None]

# Bounds: FETs from the smallest useful stack to the table's range, Cc from
# the smallest MIM, and R1 of a T bit from the most units a bank may hold.
LOW = {"series": 100, "shunt": 20, "always_on": 30, "r2": 50, "cc": 8e-15}
HIGH = {"series": 1200, "shunt": 800, "always_on": 2000, "r1": 100, "r2": 2000, "cc": 400e-15}
R1_LOW = {"pi": 5.0, "t": 2.5}

# Weights: 0.03 dB of amplitude, 0.5 degree of phase, |S11| above 0.22
# (13 dB) and loss above 2.6 dB count alike.
AMPLITUDE, PHASE, MATCH, MATCH_STEP, LOSS, LOSS_STEP = 0.03, 0.5, 0.22, 0.003, 2.6, 0.02


def inductors():
    text = open(os.path.join(HERE, "..", "spice", "minstep.spice")).read()
    return [float(re.search(rf"^{name} .* l=([\d.]+)n", text, re.M)[1]) * 1e-9 for name in ("xlrfc", "xlcom")]


def unpack(x, start):
    sizes = {name: dict(size) for name, size in start.items()}
    values = iter(np.exp(x))
    for name in sizes:
        for key in KEYS:
            sizes[name][key] = float(next(values))
    return sizes, [float(next(values)), float(next(values))]


def residuals(x, start, tables):
    sizes, coils = unpack(x, start)
    parts = []
    for corner in CORNERS:
        atten, phase, s = nodal.figures(tables[corner], sizes, coils)
        match = np.maximum(np.abs(s[:, :, 0, 0]), np.abs(s[:, :, 1, 1]))
        loss = -20 * np.log10(np.abs(s[0, :, 1, 0])).max()
        parts += [((atten - IDEAL) / AMPLITUDE).ravel(), (phase / PHASE).ravel(),
                  (np.maximum(0, match - MATCH) / MATCH_STEP).ravel(), [max(0, loss - LOSS) / LOSS_STEP]]
    # An Mp stack above 40 % of its R2 would set the step by the FET alone.
    for size in sizes.values():
        parts.append([max(0, 2 * 900.0 / size["shunt"] - 0.4 * size["r2"]) / 2.0])
    return np.concatenate([np.atleast_1d(np.asarray(part, float)) for part in parts])


def main(folder, iterations):
    tables = {corner: nodal.Tables(os.path.join(folder, f"fet_{corner}.npz")) for corner in CORNERS}
    start = nodal.bits.BITS
    x0, low, high = [], [], []
    for name, size in start.items():
        for key in KEYS:
            x0.append(np.log(size[key]))
            low.append(np.log(R1_LOW[size["kind"]] if key == "r1" else LOW[key]))
            high.append(np.log(HIGH[key]))
    x0 += list(np.log(inductors()))
    low += [np.log(1e-9)] * 2
    high += [np.log(8e-9)] * 2
    x0 = np.clip(x0, np.array(low) + 1e-9, np.array(high) - 1e-9)

    fit = least_squares(residuals, x0, bounds=(low, high), args=(start, tables), max_nfev=iterations, diff_step=1e-3)
    sizes, coils = unpack(fit.x, start)

    for name, size in sizes.items():
        print(f"{name:9s} " + " ".join(f"{key}={size[key]:.4g}" for key in KEYS))
    print(f"inductors lrfc={coils[0] * 1e9:.3f}n lcom={coils[1] * 1e9:.3f}n")
    for corner in CORNERS:
        atten, phase, s = nodal.figures(tables[corner], sizes, coils)
        rms = np.sqrt(((atten - IDEAL) ** 2).mean(0)).max()
        match = -20 * np.log10(np.maximum(np.abs(s[:, :, 0, 0]), np.abs(s[:, :, 1, 1])).max())
        print(f"{corner:8s} rms_amp {rms:.3f} dB  rms_phase {np.sqrt((phase ** 2).mean(0)).max():.2f} deg  "
              f"loss {-20 * np.log10(np.abs(s[0, :, 1, 0])).max():.2f} dB  return loss {match:.1f} dB")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/design", int(sys.argv[2]) if len(sys.argv) > 2 else 30)
