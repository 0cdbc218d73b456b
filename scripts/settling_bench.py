#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# settling_bench.py   Short settling decks of the changes, side by side
# ------------------------------------------------------------------------------

import argparse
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
HARNESS = "benches/settling.inc"
JOBS = 5


def write_deck(folder, change, header, netlist, drop):
    """Write one change's deck in a folder of its own; return its path."""
    before, after = change
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    lines = [f"Minstep settling from state {before} to {after}",
             f".include {header}",
             f".include {netlist}",
             f".param from_state = {before}",
             f".param to_state   = {after}"]
    lines += flatten(ROOT / HARNESS, drop)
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
    parser.parse_args(argv)
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        drop = defined_cells(netlist)
        decks = [write_deck(folder / f"change_{before}_{after}", (before, after), header, netlist, drop)
                 for before, after in CHANGES]
        with ThreadPoolExecutor(max_workers=JOBS) as pool:
            results = list(pool.map(run_change, decks, CHANGES))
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
