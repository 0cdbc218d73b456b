#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# settling.py   Settling time and T/R overlap from the settling transient
# ------------------------------------------------------------------------------

import math
import sys

import numpy as np

from waveform import BenchError, resample, report

RF_HZ = 3.5e9
BAND_DB = 0.1
FINAL_CYCLES = 10
MIN_STEP_DB = 1.0
POINTS_PER_CYCLE = 32
VGS_ON = 0.5
OVERLAP_STEP_S = 1e-12
TX_ARM = (("tx_gate1", "com", "tx_mid"), ("tx_gate2", "tx_mid", "v(tx)"))
RX_ARM = (("rx_gate1", "com", "rx_mid"), ("rx_gate2", "rx_mid", "v(rx)"))
COLUMNS = ("v(rx)", "v(tx)", "v(d4_src)", "v(txen_src)", "com",
           "tx_gate1", "tx_gate2", "tx_mid", "rx_gate1", "rx_gate2", "rx_mid")
DATA_FILE = "settling.txt"


def edges(time, pin):
    """[(time of the 50 % crossing, +1 rising or -1 falling)] of a pin source."""
    high = pin.max()
    if high < 0.5:
        raise BenchError(f"the pin source never rises above 0.5 V (highest {high:.3g} V)")
    above = pin > high / 2
    found = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        v0, v1 = pin[index], pin[index + 1]
        t0, t1 = time[index], time[index + 1]
        found.append((t0 + (high / 2 - v0) * (t1 - t0) / (v1 - v0), 1 if v1 > v0 else -1))
    return found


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


def settle_time(centres, amplitude, edge, until, freq=RF_HZ):
    """Time from edge to the last moment the amplitude lies outside the band of its final value.

    The final value is the mean over the last FINAL_CYCLES cycles before until.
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
    if abs(step_db) < MIN_STEP_DB:
        raise BenchError(f"the edge at {edge * 1e9:.3f} ns moved the output {step_db:+.2f} dB, "
                         f"less than {MIN_STEP_DB:g} dB")

    # A slow drift can stay within the band of a final value taken over the
    # last cycles, so the two last spans of FINAL_CYCLES must agree as well.
    drift_db = 20 * math.log10(final / amplitude[earlier].mean())
    if abs(drift_db) > BAND_DB / 2:
        raise BenchError(f"the output has not settled by {until * 1e9:.3f} ns: it still moves "
                         f"{drift_db:+.3f} dB in its last {2 * FINAL_CYCLES} cycles")

    inside = (centres > edge) & (centres <= until - half)
    error_db = np.abs(20 * np.log10(np.maximum(amplitude[inside], 1e-30) / final))
    outside = np.flatnonzero(error_db > BAND_DB)
    if outside.size == 0:
        return 0.0
    last = centres[inside][outside[-1]]
    if last > until - FINAL_CYCLES * period:
        raise BenchError(f"the output has not settled within {BAND_DB:g} dB by "
                         f"{until * 1e9:.3f} ns, after the edge at {edge * 1e9:.3f} ns")
    return last - edge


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
    """{name: value}: settling after each d4 edge, the worse of the two, and the T/R overlap."""
    time = table["time"]
    state_edges = edges(time, table["v(d4_src)"])
    switch_edges = edges(time, table["v(txen_src)"])
    if [sense for _, sense in state_edges] != [1, -1]:
        raise BenchError(f"d4 has {len(state_edges)} edges; expected a rise and then a fall")
    if [sense for _, sense in switch_edges] != [1]:
        raise BenchError(f"tx_en has {len(switch_edges)} edges; expected one rise")
    (rise, _), (fall, _) = state_edges
    switch = switch_edges[0][0]
    if not rise < fall < switch:
        raise BenchError("expected the d4 rise, the d4 fall and then the tx_en rise")

    centres, amplitude = envelope(time, table["v(rx)"])
    values = {
        "settle_rise_ns": 1e9 * settle_time(centres, amplitude, rise, fall),
        "settle_fall_ns": 1e9 * settle_time(centres, amplitude, fall, switch),
    }
    values["settle_ns"] = max(values["settle_rise_ns"], values["settle_fall_ns"])
    values["both_on_ns"] = 1e9 * overlap(table, switch, time[-1])
    return values


def main(argv=None):
    return report("settling.py", "Settling and T/R overlap of the settling transient", DATA_FILE, COLUMNS, figures, argv)


if __name__ == "__main__":
    sys.exit(main())
