# ------------------------------------------------------------------------------
# fit.py   Least-squares fit of the bit sizes and inductors
# ------------------------------------------------------------------------------

import os
import re
import sys
from multiprocessing import Pool

import numpy as np
from scipy.optimize import least_squares

import nodal
import sizes

HERE = os.path.dirname(os.path.abspath(__file__))
# Sign-off corners and the two crossings that pull Ron and the passives apart
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold", "ss_hot_rc_low", "ff_cold_rc_high")
CHECKED = CORNERS + ("ff_hot_1v62", "tt_rc_high", "tt_rc_low")
KEYS = {"pi": ("series", "shunt", "always_on", "r1", "r2", "cc"),
        "t": ("series", "shunt", "always_on", "r2", "cc")}
IDEAL = 0.5 * np.arange(32)[:, None]
TABLES = {}
FREE = []         # the only keys to fit, for a refit of a drawn core; empty fits every key


def free(kind):
    return [key for key in KEYS[kind] if not FREE or key in FREE]

# Bounds: FETs from the smallest useful stack to the table's range, Cc from
# the smallest MIM that can be drawn, and R1 of a pi bit from its fewest units.
LOW = {"series": 100, "shunt": 20, "always_on": 30, "r1": 5.0, "r2": 50, "cc": sizes.mim_farads(sizes.MIM_SIDE_MIN)}
HIGH = {"series": 600, "shunt": 600, "always_on": 600, "r1": 100, "r2": 2000, "cc": 400e-15}

# Weights: 0.03 dB of amplitude, 0.5 degree of phase, |S11| above 0.22
# (13 dB) and loss above 4.5 dB count alike.
AMPLITUDE, PHASE, MATCH, MATCH_STEP, LOSS, LOSS_STEP = 0.03, 0.5, 0.22, 0.003, 4.5, 0.02


def inductors():
    text = open(os.path.join(HERE, "..", "spice", "ind_q15.spice")).read()
    return [float(re.search(rf"^\.param {name} = ([\d.]+)n", text, re.M)[1]) * 1e-9 for name in ("l_rfc", "l_com")]


def unpack(x, start):
    bits = {name: dict(size) for name, size in start.items()}
    values = iter(np.exp(x))
    for size in bits.values():
        for key in free(size["kind"]):
            size[key] = float(next(values))
    return bits, [float(next(values)), float(next(values))]


def corner_parts(job):
    corner, bits, coils = job
    atten, phase, s = nodal.figures(TABLES[corner], bits, coils)
    match = np.maximum(np.abs(s[:, :, 0, 0]), np.abs(s[:, :, 1, 1]))
    loss = -20 * np.log10(np.abs(s[0, :, 1, 0])).max()
    return [((atten - IDEAL) / AMPLITUDE).ravel(), (phase / PHASE).ravel(),
            (np.maximum(0, match - MATCH) / MATCH_STEP).ravel(), [max(0, loss - LOSS) / LOSS_STEP]]


def residuals(x, start, pool):
    bits, coils = unpack(x, start)
    parts = [part for parts in pool.map(corner_parts, [(corner, bits, coils) for corner in CORNERS])
             for part in parts]
    # An Mp stack above 40 % of its R2 would set the step by the FET alone.
    for size in bits.values():
        parts.append([max(0, 2 * sizes.RON_UM / size["shunt"] - 0.4 * size["r2"]) / 2.0])
    return np.concatenate([np.atleast_1d(np.asarray(part, float)) for part in parts])


def main(folder, iterations, jobs=4):
    tables = {corner: nodal.Tables(os.path.join(folder, f"fet_{corner}.npz")) for corner in CHECKED}
    TABLES.update(tables)
    start = sizes.BITS
    x0, low, high = [], [], []
    for name, size in start.items():
        for key in free(size["kind"]):
            x0.append(np.log(size[key]))
            low.append(np.log(LOW[key]))
            high.append(np.log(HIGH[key]))
    x0 += list(np.log(inductors()))
    low += [np.log(1e-9)] * 2
    high += [np.log(8e-9)] * 2
    x0 = np.clip(x0, np.array(low) + 1e-9, np.array(high) - 1e-9)

    if iterations:
        with Pool(jobs) as pool:
            x0 = least_squares(residuals, x0, bounds=(low, high), args=(start, pool), max_nfev=iterations,
                               diff_step=1e-3).x
    bits, coils = unpack(x0, start)

    for name, size in bits.items():
        print(f"{name:9s} " + " ".join(f"{key}={size[key]:.4g}" for key in KEYS[size["kind"]]))
    print(f"inductors lrfc={coils[0] * 1e9:.3f}n lcom={coils[1] * 1e9:.3f}n")
    loads = sizes.node_loads([name for name, _ in nodal.ORDER], bits)
    print("line loads " + " ".join(f"cw{index + 1}={load * 1e15:.1f}f" for index, load in enumerate(loads)))
    for corner in CHECKED:
        atten, phase, s = nodal.figures(tables[corner], bits, coils)
        rms = np.sqrt(((atten - IDEAL) ** 2).mean(0)).max()
        match = -20 * np.log10(np.maximum(np.abs(s[:, :, 0, 0]), np.abs(s[:, :, 1, 1])).max())
        print(f"{corner:15s} rms_amp {rms:.3f} dB  rms_phase {np.sqrt((phase ** 2).mean(0)).max():.2f} deg  "
              f"loss {-20 * np.log10(np.abs(s[0, :, 1, 0])).max():.2f} dB  return loss {match:.1f} dB")


if __name__ == "__main__":
    FREE += sys.argv[3].split(",") if len(sys.argv) > 3 else []
    main(sys.argv[1] if len(sys.argv) > 1 else "build/design", int(sys.argv[2]) if len(sys.argv) > 2 else 30)
