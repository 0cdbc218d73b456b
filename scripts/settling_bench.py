#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# settling_bench.py   Short settling decks of the changes, side by side
# ------------------------------------------------------------------------------

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import settling                                     # noqa: E402
from model_bench import (ROOT, SPICEINIT, BenchError,  # noqa: E402
                         defined_cells, environment, flatten, run_ngspice)
from waveform import BenchError as WaveformError, read_table  # noqa: E402

# The major carries and the full swing, both ways
CHANGES = ((0, 31), (31, 0), (1, 2), (2, 1), (3, 4), (4, 3),
           (7, 8), (8, 7), (15, 16), (16, 15))
STATES = 32
HARNESS = "benches/settling.inc"

# ------------------------------------------------------------------------------
# Deck timing
# ------------------------------------------------------------------------------

# A change that misses the 20 ns limit must still print its figure, so every
# deck keeps 30 ns plus the final value's and the drift check's cycles after
# its edge. The rise that the driver edges couple into the line depends on the
# RF phase at the pin edge, so the edge keeps the phase of the former 8 ns
# rest (28.4 cycles), 14.4 cycles into the run.
STEP_S  = 12e-12
EDGE_S  = 14.4 / settling.RF_HZ
AFTER_S = 30e-9 + 2 * settling.FINAL_CYCLES / settling.RF_HZ
STOP_S  = EDGE_S + AFTER_S


def parse_change(word):
    """(before, after) from BEFORE,AFTER."""
    try:
        before, after = (int(part) for part in word.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{word}: not two state numbers as BEFORE,AFTER") from None
    if not (0 <= before < STATES and 0 <= after < STATES) or before == after:
        raise argparse.ArgumentTypeError(f"{word}: two different states from 0 to {STATES - 1}")
    return before, after


def workers(folder, decks):
    """Decks to run at once: the cores this run may use, shared among the corners beside it.

    The corners are the run folders next to this one. signoff makes a corner's
    folder when it takes that corner up and keeps it once done, so a corner
    started before the others are taken up can run more decks than its share.
    """
    corners = sum(1 for entry in Path(folder).parent.iterdir() if entry.is_dir())
    share = len(os.sched_getaffinity(0)) // max(corners, 1)
    return max(1, min(share, decks))


def write_deck(folder, change, header, netlist, drop, harness=HARNESS):
    """Write one change's deck in a folder of its own; return its path."""
    before, after = change
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    lines = [f"Minstep settling from state {before} to {after}",
             f".include {header}",
             f".include {netlist}",
             f".param from_state = {before}",
             f".param to_state   = {after}",
             f".param t_edge     = {EDGE_S * 1e9:.10g}n",
             ".control",
             f"set tstep = {STEP_S * 1e12:.10g}p",
             f"set tstop = {STOP_S * 1e9:.10g}n",
             ".endc"]
    lines += flatten(ROOT / harness, drop)
    lines.append(".end")
    deck = folder / "settling.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def run_change(deck, change):
    run_ngspice(deck.parent, deck)
    table = read_table(deck.parent / settling.DATA_FILE, settling.COLUMNS)
    return settling.figures(table, change)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="settling_bench.py",
        description="Settling bench: one short transient a change of state, run side by side")
    parser.add_argument("--changes", nargs="+", type=parse_change, default=list(CHANGES),
                        metavar="BEFORE,AFTER", help="changes of state to run (default: all ten)")
    parser.add_argument("--harness", default=HARNESS,
                        help=f"deck body below the timing, from the project's root (default: {HARNESS})")
    args = parser.parse_args(argv)
    changes = args.changes
    if len(set(changes)) != len(changes):
        parser.error("a change is given twice")
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        drop = defined_cells(netlist)
        decks = [write_deck(folder / f"change_{before}_{after}", (before, after), header, netlist, drop,
                            args.harness)
                 for before, after in changes]
        with ThreadPoolExecutor(max_workers=workers(folder, len(decks))) as pool:
            results = list(pool.map(run_change, decks, changes))
        values = {}
        for result in results:
            values |= result
        values |= settling.worst(values)
    except (BenchError, WaveformError) as err:
        sys.stderr.write(f"settling_bench: error: {err}\n")
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
