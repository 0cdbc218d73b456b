#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# function.py   Attenuation steps of the function transient
# ------------------------------------------------------------------------------

import math
import sys

import numpy as np

from waveform import BenchError, amplitude, report

RF_HZ = 3.5e9
SETTLE_S = 15e-9
GUARD_S = 1e-9
CYCLES = 14
STEP_DB = 0.5
MERGE_S = 1e-9
POWER_UP = ("rx", 31)
SEQUENCE = (("rx", 0), ("rx", 1), ("rx", 2), ("rx", 4), ("rx", 8), ("rx", 16),
            ("rx", 31), ("tx", 0), ("tx", 31))
PINS = ("v(xdut.att0)", "v(xdut.att1)", "v(xdut.att2)", "v(xdut.att3)", "v(xdut.att4)",
        "v(xdut.tx_mode)")
COLUMNS = ("v(rf_src)", "v(rx)", "v(tx)", *PINS)
DATA_FILE = "function.txt"


# ------------------------------------------------------------------------------
# State windows from the control port's outputs
# ------------------------------------------------------------------------------

def state_windows(table):
    """[(start, stop, mode, state)], one per state, start at the output edge's 50 % point."""
    time = table["time"]
    pins = np.array([table[name] for name in PINS])
    high = pins.max()
    if high < 0.5:
        raise BenchError(f"no state output rises above 0.5 V (highest {high:.3g} V)")
    level = pins > high / 2

    edges = []
    for index in np.flatnonzero(np.any(level[:, 1:] != level[:, :-1], axis=0)):
        pin = np.flatnonzero(level[:, index + 1] != level[:, index])[0]
        v0, v1 = pins[pin, index], pins[pin, index + 1]
        t0, t1 = time[index], time[index + 1]
        crossing = t0 + (high / 2 - v0) * (t1 - t0) / (v1 - v0)
        if not edges or crossing - edges[-1] >= MERGE_S:
            edges.append(crossing)

    starts = [time[0]] + edges
    stops = starts[1:] + [time[-1]]
    windows = []
    for start, stop in zip(starts, stops):
        bits = level[:, np.searchsorted(time, (start + stop) / 2)]
        state = sum(int(bit) << k for k, bit in enumerate(bits[:5]))
        windows.append((start, stop, "tx" if bits[5] else "rx", state))
    return windows


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def rf_start(table):
    """Time of the first nonzero sample of the RF source."""
    live = np.flatnonzero(np.abs(table["v(rf_src)"]) > 0)
    if not len(live):
        raise BenchError("the RF source never starts")
    return table["time"][live[0]]


def figures(table):
    """{name: value}: insertion loss, attenuation of each state and the RMS step error.

    Windows that begin before the RF starts hold the power-up state while the
    serial word shifts in, and are checked but not measured.
    """
    start_rf = rf_start(table)
    windows = state_windows(table)
    dark = [(mode, state) for start, _, mode, state in windows if start < start_rf]
    windows = [window for window in windows if window[0] >= start_rf]
    if not dark or dark[-1] != POWER_UP:
        shown = f"{dark[-1][0].upper()} {dark[-1][1]}" if dark else "no state"
        raise BenchError(f"the port shows {shown} before the RF starts; expected the power-up "
                         f"state {POWER_UP[0].upper()} {POWER_UP[1]}")
    visited = [(mode, state) for _, _, mode, state in windows]
    if visited != list(SEQUENCE):
        shown = ", ".join(f"{mode.upper()} {state}" for mode, state in visited)
        raise BenchError(f"the port visits {shown}; expected "
                         + ", ".join(f"{mode.upper()} {state}" for mode, state in SEQUENCE))

    # Each state is read SETTLE_S after its change, or over the last cycles
    # up to GUARD_S before the next change where it lasts longer.
    amplitudes = []
    for start, stop, mode, state in windows:
        begin = max(start + SETTLE_S, stop - GUARD_S - CYCLES / RF_HZ)
        if begin + CYCLES / RF_HZ > stop + 1e-12:
            raise BenchError(f"{mode.upper()} {state}: the window ends "
                             f"{(begin + CYCLES / RF_HZ - stop) * 1e9:.3f} ns after the state")
        out = amplitude(table["time"], table[f"v({mode})"], begin, CYCLES, RF_HZ)
        source = amplitude(table["time"], table["v(rf_src)"], begin, CYCLES, RF_HZ)
        if out <= 0 or source <= 0:
            raise BenchError(f"{mode.upper()} {state}: no signal at {RF_HZ / 1e9:g} GHz")
        amplitudes.append((mode, state, out, source))

    _, _, reference, reference_source = amplitudes[0]
    values = {"il_rx_db": 20 * math.log10(reference_source / (2 * reference))}
    for mode, state, out, source in amplitudes:
        if (mode, state) == ("tx", 0):
            values["il_tx_db"] = 20 * math.log10(source / (2 * out))

    # RMS amplitude error of the Zhuge thesis, section 2.6.3, over the visited
    # states after the reference
    errors = []
    for mode, state, out, _ in amplitudes[1:]:
        attenuation = 20 * math.log10(reference / out)
        values[f"att_{mode}_{state}"] = attenuation
        errors.append(attenuation - STEP_DB * state)
    values["rms_amp_db"] = math.sqrt(sum(error ** 2 for error in errors) / len(errors))
    return values


def main(argv=None):
    return report("function.py", "Figures of the function transient", DATA_FILE, COLUMNS, figures, argv)


if __name__ == "__main__":
    sys.exit(main())
