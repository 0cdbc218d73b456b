#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# settling.py   Settling, rise and dip after a change of state
# ------------------------------------------------------------------------------

import argparse
import math
import os
import sys

import numpy as np

from waveform import BenchError, read_table, resample

RF_HZ = 3.55e9
BAND_DB = 0.1
DIP_DB = 1.0
FINAL_CYCLES = 10
STEP_DB = 0.5
POINTS_PER_CYCLE = 32
PINS = ("v(d0_src)", "v(d1_src)", "v(d2_src)", "v(d3_src)", "v(d4_src)")
GROUP_S = 1e-9
COLUMNS = ("v(rx)", *PINS)
DATA_FILE = "settling.txt"


def edges(time, pin, name, high=None):
    """[(time of the 50 % crossing, +1 rising or -1 falling)] of a pin source.

    high is the pin's high level, by default the highest value of the pin itself.
    """
    if high is None:
        high = pin.max()
    if high < 0.5:
        raise BenchError(f"{name} never rises above 0.5 V (highest {high:.3g} V)")
    above = pin > high / 2
    found = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        v0, v1 = pin[index], pin[index + 1]
        t0, t1 = time[index], time[index + 1]
        found.append((t0 + (high / 2 - v0) * (t1 - t0) / (v1 - v0), 1 if v1 > v0 else -1))
    return found


def state_at(table, moment, high):
    """State that the pin sources hold at a moment."""
    return sum(1 << bit for bit, name in enumerate(PINS)
               if np.interp(moment, table["time"], table[name]) > high / 2)


def state_changes(table):
    """[(time of the first pin crossing, state before, state after)] of the state pins.

    Crossings closer than GROUP_S belong to one change of state.
    """
    high = max(table[name].max() for name in PINS)
    crossings = sorted(moment for name in PINS
                       for moment, _ in edges(table["time"], table[name], "the state pins", high))
    groups = []
    for moment in crossings:
        if groups and moment - groups[-1][-1] < GROUP_S:
            groups[-1].append(moment)
        else:
            groups.append([moment])
    return [(group[0], state_at(table, group[0] - GROUP_S / 2, high),
             state_at(table, group[-1] + GROUP_S / 2, high)) for group in groups]


# ------------------------------------------------------------------------------
# Amplitude settling
# ------------------------------------------------------------------------------

def envelope(time, wave, freq=RF_HZ):
    """(centre times, peak amplitude) of a one-cycle DFT slid a sample at a time."""
    step = 1 / (POINTS_PER_CYCLE * freq)
    grid = np.arange(time[0], time[-1], step)
    samples = resample(time, wave, grid) * np.exp(-2j * np.pi * freq * grid)
    total = np.concatenate(([0], np.cumsum(samples)))
    mean = (total[POINTS_PER_CYCLE:] - total[:-POINTS_PER_CYCLE]) / POINTS_PER_CYCLE
    centres = grid[:len(mean)] + (POINTS_PER_CYCLE - 1) * step / 2
    return centres, 2 * np.abs(mean)


def settle(centres, amplitude, edge, until, expected_db, freq=RF_HZ):
    """(settling time, overshoot in dB, dip in dB, dip time) of the output after a state edge.

    The settling time runs from the edge to the last moment the amplitude lies
    outside the band of its final value, the mean over the last FINAL_CYCLES
    cycles before until. The overshoot is the largest excursion of the gain
    above the higher of its starting and final values, and the dip the deepest
    fall under the lower of them. The dip time adds up every moment that the
    gain lies more than DIP_DB under that lower value.
    """
    period = 1 / freq
    half = period / 2
    tail = (centres >= until - FINAL_CYCLES * period + half) & (centres <= until - half)
    before = (centres >= edge - FINAL_CYCLES * period + half) & (centres <= edge - half)
    if not tail.any() or not before.any():
        raise BenchError(f"the edge at {edge * 1e9:.3f} ns has too little run on one side")
    earlier = ((centres >= until - 2 * FINAL_CYCLES * period + half)
               & (centres < until - FINAL_CYCLES * period + half))
    final = amplitude[tail].mean()
    start = amplitude[before].mean()
    if final <= 0 or start <= 0:
        raise BenchError(f"no output at {freq / 1e9:g} GHz around the edge at {edge * 1e9:.3f} ns")
    step_db = 20 * math.log10(final / start)
    if step_db * expected_db <= 0 or abs(step_db) < abs(expected_db) / 2:
        raise BenchError(f"the edge at {edge * 1e9:.3f} ns moved the output {step_db:+.2f} dB, "
                         f"expected about {expected_db:+.2f} dB")

    # A slow drift can stay within the band of a final value taken over the
    # last cycles, so the two last spans of FINAL_CYCLES must agree as well.
    drift_db = 20 * math.log10(final / amplitude[earlier].mean())
    if abs(drift_db) > BAND_DB / 2:
        raise BenchError(f"the output has not settled by {until * 1e9:.3f} ns: it still moves "
                         f"{drift_db:+.3f} dB in its last {2 * FINAL_CYCLES} cycles")

    inside = (centres > edge) & (centres <= until - half)
    peak = amplitude[inside].max()

    # A falling gain starts above its final value. Its excursion is taken
    # above the starting level, so the step itself is not counted.
    overshoot_db = max(0.0, 20 * math.log10(peak / max(start, final)))

    # Dip under the lower end gain
    lowest = max(amplitude[inside].min(), 1e-30)
    dip_db = max(0.0, 20 * math.log10(min(start, final) / lowest))
    deep = amplitude[inside] < min(start, final) * 10 ** (-DIP_DB / 20)
    dip_s = np.count_nonzero(deep) * (centres[1] - centres[0])

    error_db = np.abs(20 * np.log10(np.maximum(amplitude[inside], 1e-30) / final))
    outside = np.flatnonzero(error_db > BAND_DB)
    if outside.size == 0:
        return 0.0, overshoot_db, dip_db, dip_s
    last = centres[inside][outside[-1]]
    if last > until - FINAL_CYCLES * period:
        raise BenchError(f"the output has not settled within {BAND_DB:g} dB by "
                         f"{until * 1e9:.3f} ns, after the edge at {edge * 1e9:.3f} ns")
    return last - edge, overshoot_db, dip_db, dip_s


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(table, change=None):
    """{name: value}: settling, overshoot and dip after each state edge of one run.

    change, where given, is the (before, after) pair of states that the run
    must show, as its only change.
    """
    time = table["time"]
    changes = state_changes(table)
    if not changes:
        raise BenchError("the state pins never change")
    visited = (changes[0][1], *(after for _, _, after in changes))
    if change is not None and visited != tuple(change):
        raise BenchError(f"the pins visit the states {', '.join(map(str, visited))}; "
                         f"expected {', '.join(map(str, change))}")

    centres, amplitude = envelope(time, table["v(rx)"])
    values = {}
    untils = [moment for moment, _, _ in changes[1:]] + [time[-1]]
    for (edge, before, after), until in zip(changes, untils):
        settled, overshoot, dip, dip_time = settle(centres, amplitude, edge, until,
                                                   -STEP_DB * (after - before))
        values[f"settle_{before}_{after}_ns"] = 1e9 * settled
        values[f"overshoot_{before}_{after}_db"] = overshoot
        values[f"dip_{before}_{after}_db"] = dip
        values[f"dip_{before}_{after}_ns"] = 1e9 * dip_time
    return values


def worst(values):
    """The worst of each per-change figure: longest settling, largest rise, deepest and longest dip."""
    groups = {"settle_ns": ("settle_", "_ns"), "overshoot_db": ("overshoot_", "_db"),
              "dip_db": ("dip_", "_db"), "dip_ns": ("dip_", "_ns")}
    found = {name: [value for key, value in values.items() if key.startswith(head) and key.endswith(tail)]
             for name, (head, tail) in groups.items()}
    counts = {len(items) for items in found.values()}
    if len(counts) != 1 or not found["settle_ns"]:
        raise BenchError("no complete set of per-change figures")
    return {name: max(items) for name, items in found.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="settling.py",
                                     description="Settling, overshoot and dip of one settling run")
    parser.add_argument("folder", help="run folder holding " + DATA_FILE)
    parser.add_argument("--change", help="the run's change of state, as BEFORE,AFTER")
    args = parser.parse_args(argv)
    try:
        change = None
        if args.change:
            try:
                change = tuple(int(word) for word in args.change.split(","))
            except ValueError:
                raise BenchError(f"--change {args.change}: not two state numbers") from None
            if len(change) != 2:
                raise BenchError(f"--change {args.change}: not two state numbers")
        table = read_table(os.path.join(args.folder, DATA_FILE), COLUMNS)
        values = figures(table, change)
    except BenchError as err:
        print(f"settling.py: {err}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
