#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# tr.py   T/R leak, isolation and switching time from the tr transient
# ------------------------------------------------------------------------------

import math
import sys

import numpy as np

from settling import edges, envelope
from waveform import BenchError, report

RF_HZ = 3.55e9
BAND_DB = 0.1
FINAL_CYCLES = 10
ON_TOLERANCE = 0.002
ISOLATION_DRIFT_DB = 0.5
EDGES = (-1, 1, -1)
VGS_ON = 0.5
ORDER_STEP_S = 1e-12
TX_SERIES = (("tx_gate1", "com", "tx_mid"), ("tx_gate2", "tx_mid", "v(tx)"))
RX_SERIES = (("rx_gate1", "com", "rx_mid"), ("rx_gate2", "rx_mid", "v(rx)"))
TX_SHUNT = (("tx_shunt_gate1", "v(tx)", "tx_shunt_mid"), ("tx_shunt_gate2", "tx_shunt_mid", None))
RX_SHUNT = (("rx_shunt_gate1", "v(rx)", "rx_shunt_mid"), ("rx_shunt_gate2", "rx_shunt_mid", None))
STACKS = (TX_SERIES, RX_SERIES, TX_SHUNT, RX_SHUNT)
COLUMNS = ("v(rfc)", "v(rx)", "v(tx)", "v(tx_src)", "v(rx_src)", "v(txen_src)", "com",
           "tx_gate1", "tx_gate2", "tx_mid", "rx_gate1", "rx_gate2", "rx_mid",
           "tx_shunt_gate1", "tx_shunt_gate2", "tx_shunt_mid",
           "rx_shunt_gate1", "rx_shunt_gate2", "rx_shunt_mid")
DATA_FILE = "tr.txt"


def tone_window(centres, amplitude, name):
    """(start, stop, EMF) of the span in which a gated source holds its full tone.

    The span must be one piece: a source that drops out and returns is an error.
    """
    level = np.median(amplitude[amplitude > 0.5 * amplitude.max()]) if amplitude.max() > 0 else 0.0
    if level <= 0:
        raise BenchError(f"{name} never carries the tone")
    full = np.flatnonzero(np.abs(amplitude / level - 1) < ON_TOLERANCE)
    if full.size == 0 or np.any(amplitude[full[0]:full[-1] + 1] < (1 - ON_TOLERANCE) * level):
        raise BenchError(f"{name} does not hold its tone over one span")
    return centres[full[0]], centres[full[-1]], level


def span_mean(centres, amplitude, start, stop):
    """Mean envelope over the centres from start to stop."""
    inside = (centres >= start) & (centres <= stop)
    if not inside.any():
        raise BenchError(f"no envelope between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return amplitude[inside].mean()


def final_level(centres, amplitude, until, edge, drift_limit_db=BAND_DB / 2):
    """Mean of the last FINAL_CYCLES cycles before until, after checking that it has stopped moving."""
    length = FINAL_CYCLES / RF_HZ
    end = until - 0.5 / RF_HZ
    if end - 2 * length <= edge:
        raise BenchError(f"the edge at {edge * 1e9:.3f} ns leaves too little run before "
                         f"{until * 1e9:.3f} ns")
    final = span_mean(centres, amplitude, end - length, end)
    earlier = span_mean(centres, amplitude, end - 2 * length, end - length)
    if final <= 0 or earlier <= 0:
        raise BenchError(f"no output at {RF_HZ / 1e9:g} GHz before {until * 1e9:.3f} ns")
    drift_db = 20 * math.log10(final / earlier)
    if abs(drift_db) > drift_limit_db:
        raise BenchError(f"the output has not settled by {until * 1e9:.3f} ns: it still moves "
                         f"{drift_db:+.3f} dB in its last {2 * FINAL_CYCLES} cycles")
    return final


def settle_time(centres, amplitude, edge, until):
    """Time from the edge to the last moment the gain lies outside the band of its final value."""
    final = final_level(centres, amplitude, until, edge)
    inside = (centres > edge) & (centres <= until - 0.5 / RF_HZ)
    error_db = np.abs(20 * np.log10(np.maximum(amplitude[inside], 1e-30) / final))
    outside = np.flatnonzero(error_db > BAND_DB)
    if outside.size == 0:
        return 0.0
    last = centres[inside][outside[-1]]
    if last > until - FINAL_CYCLES / RF_HZ:
        raise BenchError(f"the path has not settled within {BAND_DB:g} dB by {until * 1e9:.3f} ns, "
                         f"after the edge at {edge * 1e9:.3f} ns")
    return last - edge


def gain_db(amplitude, emf):
    """Transducer gain in dB from a 50 ohm source of this EMF into a 50 ohm load."""
    return 20 * math.log10(max(2 * amplitude / emf, 1e-30))


# ------------------------------------------------------------------------------
# Switching order
# ------------------------------------------------------------------------------

def conducts(table, stack, grid):
    """Whether every FET of a stack has its gate VGS_ON above the lower of its terminals.

    A terminal given as None is ground.
    """
    least = None
    for gate, one, other in stack:
        terminals = [np.interp(grid, table["time"], table[name]) if name else np.zeros_like(grid)
                     for name in (one, other)]
        vgs = np.interp(grid, table["time"], table[gate]) - np.minimum(*terminals)
        least = vgs if least is None else np.minimum(least, vgs)
    return least > VGS_ON


def order(table, found):
    """(time both series arms conduct, time the on-going series arm conducts out of order).

    After each tx_en edge the on-going series arm may conduct only once the
    off-going one has stopped, the off-going arm's shunt conducts and the
    on-going arm's shunt has stopped.
    """
    time = table["time"]
    grid = np.arange(time[0], time[-1], ORDER_STEP_S)
    tx, rx, tx_shunt, rx_shunt = (conducts(table, stack, grid) for stack in STACKS)
    if not (tx | rx).any():
        raise BenchError("neither series arm ever conducts")
    both = tx & rx
    wrong = np.zeros_like(both)
    stops = [moment for moment, _ in found[1:]] + [time[-1]]
    for (edge, sense), stop in zip(found, stops):
        window = (grid >= edge) & (grid < stop)
        if sense > 0:
            wrong |= window & tx & (rx | ~rx_shunt | tx_shunt)
        else:
            wrong |= window & rx & (tx | ~tx_shunt | rx_shunt)
    return both.sum() * ORDER_STEP_S, wrong.sum() * ORDER_STEP_S


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(table):
    """{name: value}: leak and settling per edge, isolation per mode, the worst of each, and the switching order."""
    time = table["time"]
    found = edges(time, table["v(txen_src)"], "tx_en")
    if tuple(sense for _, sense in found) != EDGES:
        pattern = ", ".join("rise" if sense > 0 else "fall" for _, sense in found) or "none"
        raise BenchError(f"tx_en edges are {pattern}; expected fall, rise, fall")
    (to_rx, _), (to_tx, _), (back_to_rx, _) = found

    centres, rx_source = envelope(time, table["v(rx_src)"], RF_HZ)
    _, tx_source = envelope(time, table["v(tx_src)"], RF_HZ)
    _, rfc = envelope(time, table["v(rfc)"], RF_HZ)
    _, rx = envelope(time, table["v(rx)"], RF_HZ)
    rx_start, rx_stop, _ = tone_window(centres, rx_source, "the RX source")
    tx_start, tx_stop, tx_emf = tone_window(centres, tx_source, "the TX source")
    if not rx_start < to_rx < rx_stop:
        raise BenchError(f"the first tx_en fall at {to_rx * 1e9:.3f} ns lies outside the RX tone "
                         f"({rx_start * 1e9:.3f} to {rx_stop * 1e9:.3f} ns)")
    if not tx_start < to_tx < back_to_rx < tx_stop:
        raise BenchError(f"the tx_en rise and fall at {to_tx * 1e9:.3f} and {back_to_rx * 1e9:.3f} ns "
                         f"lie outside the TX tone ({tx_start * 1e9:.3f} to {tx_stop * 1e9:.3f} ns)")
    if tx_start < rx_stop:
        raise BenchError("the TX and RX tones overlap")

    # Path that each new mode selects, RFC against its source
    values = {}
    values["tr_settle_rx_ns"] = 1e9 * settle_time(centres, rfc, to_rx, rx_stop)
    values["tr_settle_tx_ns"] = 1e9 * settle_time(centres, rfc, to_tx, back_to_rx)
    values["tr_settle_ns"] = max(values["tr_settle_rx_ns"], values["tr_settle_tx_ns"])

    # Steady TX-to-RX isolation before and after each TX-tone edge. The body
    # wells still drift it by a few hundredths of a dB, which is of no account
    # at this level.
    drift = ISOLATION_DRIFT_DB
    isolation_rx = -gain_db(max(final_level(centres, rx, to_tx, tx_start, drift),
                                final_level(centres, rx, tx_stop, back_to_rx, drift)), tx_emf)
    isolation_tx = -gain_db(final_level(centres, rx, back_to_rx, to_tx, drift), tx_emf)
    values["tr_isolation_tx_db"] = isolation_tx
    values["tr_isolation_rx_db"] = isolation_rx
    values["tr_isolation_db"] = min(isolation_tx, isolation_rx)

    # Peak TX-to-RX gain from each edge until the next
    rise = (centres > to_tx) & (centres < back_to_rx)
    fall = (centres > back_to_rx) & (centres <= tx_stop)
    values["tr_leak_rise_db"] = gain_db(rx[rise].max(), tx_emf)
    values["tr_leak_fall_db"] = gain_db(rx[fall].max(), tx_emf)
    values["tr_leak_db"] = max(values["tr_leak_rise_db"], values["tr_leak_fall_db"])

    both_on, out_of_order = order(table, found)
    values["tr_both_on_ns"] = 1e9 * both_on
    values["tr_shunt_order_ns"] = 1e9 * out_of_order
    return values


def main(argv=None):
    return report("tr.py", "T/R leak, isolation and switching time of the tr transient",
                  DATA_FILE, COLUMNS, figures, argv)


if __name__ == "__main__":
    sys.exit(main())
