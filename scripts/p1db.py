#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# p1db.py   Input P1dB from the stepped-power transient
# ------------------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

from waveform import BenchError, amplitude, report

RF_HZ = 3.5e9
MEASURE_CYCLES = 7
LEVEL_TOL_DB = 0.05
COMPRESSION_DB = 1.0
DATA_FILE = "p1db.txt"
RUN_DECK = "run.sp"
DECK = Path(__file__).resolve().parents[1] / "benches" / "p1db.sp"

# Direction: EMF column, output column, sweep order
DIRECTIONS = {
    "rfc_tx": ("v(rfc_src)", "v(tx)", 0),
    "rx_rfc": ("v(rx_src)", "v(rfc)", 1),
}
COLUMNS = ("v(rfc_src)", "v(tx)", "v(rx_src)", "v(rfc)")

LEVEL_LINE = re.compile(r"\.param\s+power(\d+)\s*=\s*(\S+)\s+cycles(\d+)\s*=\s*(\S+)\s*$", re.IGNORECASE)
GAP_LINE = re.compile(r"\.param\s+gap_cycles\s*=\s*(\S+)\s*$", re.IGNORECASE)


def dbm(emf):
    """Available power in dBm of a 50 ohm source with this peak EMF."""
    return 10 * math.log10(emf ** 2 / (8 * 50) / 1e-3)


# ------------------------------------------------------------------------------
# Level table
# ------------------------------------------------------------------------------

class Schedule:
    """Levels of one sweep as (power in dBm, length in cycles), and the gap between the sweeps."""

    def __init__(self, levels, gap_cycles):
        self.levels = [(float(power), int(cycles)) for power, cycles in levels]
        self.gap_cycles = int(gap_cycles)
        if len(self.levels) < 2:
            raise BenchError("the level table holds fewer than two levels")
        for number, (power, cycles) in enumerate(self.levels):
            if cycles < MEASURE_CYCLES:
                raise BenchError(f"level {number} lasts {cycles} cycles, fewer than the "
                                 f"{MEASURE_CYCLES} it is measured over")
            if number and power <= self.levels[number - 1][0]:
                raise BenchError(f"level {number} at {power:g} dBm does not rise above the level before it")
        if self.gap_cycles < 0:
            raise BenchError("the gap between the sweeps is negative")

    @property
    def sweep_cycles(self):
        return sum(cycles for _, cycles in self.levels)

    def windows(self, direction):
        """[(expected dBm, start of its measuring window in s)] of one direction."""
        first = DIRECTIONS[direction][2] * (self.sweep_cycles + self.gap_cycles)
        windows = []
        end = first
        for power, cycles in self.levels:
            end += cycles
            windows.append((power, (end - MEASURE_CYCLES) / RF_HZ))
        return windows


def whole_cycles(text, what, deck):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{deck.name}: {what} is '{text}', not a number") from None
    if value != int(value):
        raise BenchError(f"{deck.name}: {what} is {value:g}, not a whole number of cycles")
    return int(value)


def read_schedule(deck=DECK):
    """The deck's level table: '.param powerN = dBm  cyclesN = count' lines and gap_cycles."""
    deck = Path(deck)
    try:
        lines = deck.read_text(encoding="ascii").splitlines()
    except FileNotFoundError:
        raise BenchError(f"{deck}: missing file") from None
    except (OSError, UnicodeDecodeError) as err:
        raise BenchError(f"{deck}: can't be read ({err})") from None
    levels, gaps = {}, []
    for line in lines:
        match = LEVEL_LINE.match(line.strip())
        if match:
            number, power, other, cycles = match.groups()
            if number != other:
                raise BenchError(f"{deck.name}: power{number} shares its line with cycles{other}")
            if int(number) in levels:
                raise BenchError(f"{deck.name}: level {int(number)} is given twice")
            try:
                power = float(power)
            except ValueError:
                raise BenchError(f"{deck.name}: power{number} is '{power}', not a number") from None
            levels[int(number)] = (power, whole_cycles(cycles, f"cycles{number}", deck))
            continue
        match = GAP_LINE.match(line.strip())
        if match:
            gaps.append(whole_cycles(match.group(1), "gap_cycles", deck))
    if sorted(levels) != list(range(len(levels))):
        raise BenchError(f"{deck.name}: the level table is not numbered 0 to {len(levels) - 1}")
    if len(gaps) != 1:
        raise BenchError(f"{deck.name}: gap_cycles is given {len(gaps)} times, expected once")
    return Schedule([levels[number] for number in range(len(levels))], gaps[0])


# ------------------------------------------------------------------------------
# Compression
# ------------------------------------------------------------------------------

def sweep(table, direction, schedule):
    """[(input dBm, gain dB)] of the levels of one direction."""
    emf_column, out_column, _ = DIRECTIONS[direction]
    points = []
    for level, (expected, start) in enumerate(schedule.windows(direction)):
        emf = amplitude(table["time"], table[emf_column], start, MEASURE_CYCLES, RF_HZ)
        out = amplitude(table["time"], table[out_column], start, MEASURE_CYCLES, RF_HZ)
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


def figures(table, schedule=None):
    """{name: value}: gain, compression at the top level and input P1dB of each direction.

    p1db_dbm is the lower 1 dB point of the two directions, with p1db_bound = 0.
    A direction that never falls 1 dB within the sweep has its point above the
    top level. Where neither direction falls 1 dB, p1db_dbm is only a lower
    bound, the top level itself, and p1db_bound = 1. compression_db is the
    larger compression reached at the top level.
    """
    if schedule is None:
        schedule = read_schedule()
    values = {}
    points = {direction: sweep(table, direction, schedule) for direction in DIRECTIONS}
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


def run_figures(table, folder):
    """figures() with the level table of the deck that signoff ran in this folder."""
    return figures(table, read_schedule(Path(folder) / RUN_DECK))


def notes(values):
    """Lines printed after the figures, outside the 'name = number' form."""
    if values["p1db_bound"]:
        return [f"note: p1db_dbm is a lower bound, the top level of the sweep, where the gain fell "
                f"{values['compression_db']:.2f} dB at most (less than {COMPRESSION_DB:g} dB)"]
    return []


def main(argv=None):
    return report("p1db.py", "Input P1dB of the stepped-power transient", DATA_FILE, COLUMNS, run_figures, argv,
                  notes, with_folder=True)


if __name__ == "__main__":
    sys.exit(main())
