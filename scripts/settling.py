#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# settling.py   Settling, overshoot and T/R overlap from the settling transient
# ------------------------------------------------------------------------------

import math
import sys

import numpy as np

from waveform import BenchError, resample, report

RF_HZ = 3.5e9
BAND_DB = 0.1
FINAL_CYCLES = 10
STEP_DB = 0.5
POINTS_PER_CYCLE = 32
VGS_ON = 0.5
OVERLAP_STEP_S = 1e-12
TX_ARM = (("tx_gate1", "com", "tx_mid"), ("tx_gate2", "tx_mid", "v(tx)"))
RX_ARM = (("rx_gate1", "com", "rx_mid"), ("rx_gate2", "rx_mid", "v(rx)"))
STATES = (0, 16, 15, 16, 0)
PINS = ("v(d0_src)", "v(d1_src)", "v(d2_src)", "v(d3_src)", "v(d4_src)")
GROUP_S = 1e-9
COLUMNS = ("v(rx)", "v(tx)", *PINS, "v(txen_src)", "com",
           "tx_gate1", "tx_gate2", "tx_mid", "rx_gate1", "rx_gate2", "rx_mid")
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
    """(settling time, overshoot in dB) of the output after a state edge.

    The settling time runs from the edge to the last moment the amplitude lies
    outside the band of its final value, the mean over the last FINAL_CYCLES
    cycles before until. The overshoot is the largest excursion of the gain
    above the higher of its starting and final values.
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

    error_db = np.abs(20 * np.log10(np.maximum(amplitude[inside], 1e-30) / final))
    outside = np.flatnonzero(error_db > BAND_DB)
    if outside.size == 0:
        return 0.0, overshoot_db
    last = centres[inside][outside[-1]]
    if last > until - FINAL_CYCLES * period:
        raise BenchError(f"the output has not settled within {BAND_DB:g} dB by "
                         f"{until * 1e9:.3f} ns, after the edge at {edge * 1e9:.3f} ns")
    return last - edge, overshoot_db


# ------------------------------------------------------------------------------
# T/R overlap
# ------------------------------------------------------------------------------

def arm_vgs(table, arm, grid):
    """Least gate-source voltage of an arm's series FETs; the source is the lower terminal."""
    least = None
    for gate, one, other in arm:
        values = [np.interp(grid, table["time"], table[name]) for name in (gate, one, other)]
        vgs = values[0] - np.minimum(values[1], values[2])
        least = vgs if least is None else np.minimum(least, vgs)
    return least


def overlap(table, edge, until):
    """Length of the window around a tx_en rise in which both arms conduct."""
    if edge - 1e-9 < table["time"][0]:
        raise BenchError("the tx_en edge comes less than 1 ns after the start")
    grid = np.arange(edge - 1e-9, until, OVERLAP_STEP_S)
    tx, rx = arm_vgs(table, TX_ARM, grid), arm_vgs(table, RX_ARM, grid)
    if not (rx[0] > VGS_ON and tx[0] < VGS_ON):
        raise BenchError(f"before the tx_en edge the RX arm is at {rx[0]:.3f} V and the TX arm "
                         f"at {tx[0]:.3f} V; expected RX on and TX off")
    if not (tx[-1] > VGS_ON and rx[-1] < VGS_ON):
        raise BenchError(f"at the end of the run the TX arm is at {tx[-1]:.3f} V and the RX arm "
                         f"at {rx[-1]:.3f} V; expected TX on and RX off")
    both = np.flatnonzero((tx > VGS_ON) & (rx > VGS_ON))
    if both.size == 0:
        return 0.0
    return (both[-1] - both[0] + 1) * OVERLAP_STEP_S


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(table):
    """{name: value}: settling and overshoot after each state edge, the worst of each, and the T/R overlap."""
    time = table["time"]
    changes = state_changes(table)
    switch_edges = edges(time, table["v(txen_src)"], "tx_en")
    if not changes:
        raise BenchError("the state pins never change")
    visited = (changes[0][1], *(after for _, _, after in changes))
    if visited != STATES:
        raise BenchError(f"the pins visit the states {', '.join(map(str, visited))}; "
                         f"expected {', '.join(map(str, STATES))}")
    if [sense for _, sense in switch_edges] != [1]:
        raise BenchError(f"tx_en has {len(switch_edges)} edges; expected one rise")
    switch = switch_edges[0][0]
    if not changes[-1][0] < switch:
        raise BenchError("tx_en rises before the last state edge")

    centres, amplitude = envelope(time, table["v(rx)"])
    values, times, overshoots = {}, [], []
    untils = [moment for moment, _, _ in changes[1:]] + [switch]
    for (edge, before, after), until in zip(changes, untils):
        settled, overshoot = settle(centres, amplitude, edge, until, -STEP_DB * (after - before))
        values[f"settle_{before}_{after}_ns"] = 1e9 * settled
        values[f"overshoot_{before}_{after}_db"] = overshoot
        times.append(1e9 * settled)
        overshoots.append(overshoot)
    values["settle_ns"] = max(times)
    values["overshoot_db"] = max(overshoots)
    values["both_on_ns"] = 1e9 * overlap(table, switch, time[-1])
    return values


def main(argv=None):
    return report("settling.py", "Settling and T/R overlap of the settling transient", DATA_FILE, COLUMNS, figures, argv)


if __name__ == "__main__":
    sys.exit(main())
