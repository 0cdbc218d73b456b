#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# p1db.py   Input P1dB from the stepped-power transient
# ------------------------------------------------------------------------------

import math
import sys

from waveform import BenchError, amplitude, report

RF_HZ = 3.5e9
LEVELS = 28
START_DBM = -10.0
STEP_DB = 1.0
LEVEL_CYCLES = 46
GAP_CYCLES = 68
MEASURE_CYCLES = 7
LEVEL_TOL_DB = 0.05
COMPRESSION_DB = 1.0
DATA_FILE = "p1db.txt"

# Direction: EMF column, output column, first level's start in cycles
DIRECTIONS = {
    "rfc_tx": ("v(rfc_src)", "v(tx)", 0),
    "rx_rfc": ("v(rx_src)", "v(rfc)", LEVELS * LEVEL_CYCLES + GAP_CYCLES),
}
COLUMNS = ("v(rfc_src)", "v(tx)", "v(rx_src)", "v(rfc)")


def dbm(emf):
    """Available power in dBm of a 50 ohm source with this peak EMF."""
    return 10 * math.log10(emf ** 2 / (8 * 50) / 1e-3)


# ------------------------------------------------------------------------------
# Compression
# ------------------------------------------------------------------------------

def sweep(table, direction):
    """[(input dBm, gain dB)] of the levels of one direction."""
    emf_column, out_column, first = DIRECTIONS[direction]
    points = []
    for level in range(LEVELS):
        start = (first + (level + 1) * LEVEL_CYCLES - MEASURE_CYCLES) / RF_HZ
        emf = amplitude(table["time"], table[emf_column], start, MEASURE_CYCLES, RF_HZ)
        out = amplitude(table["time"], table[out_column], start, MEASURE_CYCLES, RF_HZ)
        expected = START_DBM + STEP_DB * level
        if emf <= 0 or abs(dbm(emf) - expected) > LEVEL_TOL_DB:
            found = f"{dbm(emf):.2f} dBm" if emf > 0 else "no signal"
            raise BenchError(f"{direction}: level {level} holds {found}, expected "
                             f"{expected:.2f} dBm; the deck's schedule differs from this script's")
        if out <= 0:
            raise BenchError(f"{direction}: level {level}: no output at {RF_HZ / 1e9:g} GHz")
        points.append((dbm(emf), 20 * math.log10(2 * out / emf)))
    return points


def input_p1db(points):
    """Input power at which the gain is 1 dB below its value at the first level, or None."""
    small_signal = points[0][1]
    for (last_power, last_gain), (power, gain) in zip(points, points[1:]):
        last_drop, drop = small_signal - last_gain, small_signal - gain
        if drop >= COMPRESSION_DB:
            return last_power + (COMPRESSION_DB - last_drop) * (power - last_power) / (drop - last_drop)
    return None


def figures(table):
    """{name: value}: gain, compression at the top level and input P1dB of each direction.

    p1db_dbm is the lower 1 dB point of the two directions, with p1db_bound = 0.
    A direction that never falls 1 dB within the sweep has its point above the
    top level. Where neither direction falls 1 dB, p1db_dbm is only a lower
    bound, the top level itself, and p1db_bound = 1. compression_db is the
    larger compression reached at the top level.
    """
    values = {}
    points = {direction: sweep(table, direction) for direction in DIRECTIONS}
    for direction, levels in points.items():
        values[f"gain_{direction}_db"] = levels[0][1]
    for direction, levels in points.items():
        values[f"compression_{direction}_db"] = levels[0][1] - levels[-1][1]
    values["compression_db"] = max(values[f"compression_{direction}_db"] for direction in DIRECTIONS)

    found = {direction: input_p1db(levels) for direction, levels in points.items()}
    for direction, point in found.items():
        if point is not None:
            values[f"p1db_{direction}_dbm"] = point
    if any(point is not None for point in found.values()):
        values["p1db_dbm"] = min(point for point in found.values() if point is not None)
        values["p1db_bound"] = 0
    else:
        values["p1db_dbm"] = min(levels[-1][0] for levels in points.values())
        values["p1db_bound"] = 1
    return values


def notes(values):
    """Lines printed after the figures, outside the 'name = number' form."""
    if values["p1db_bound"]:
        return [f"note: p1db_dbm is a lower bound, the top level of the sweep, where the gain fell "
                f"{values['compression_db']:.2f} dB at most (less than {COMPRESSION_DB:g} dB)"]
    return []


def main(argv=None):
    return report("p1db.py", "Input P1dB of the stepped-power transient", DATA_FILE, COLUMNS, figures, argv,
                  notes)


if __name__ == "__main__":
    sys.exit(main())
