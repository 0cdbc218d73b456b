#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# function_bench.py   Whole circuit through its control port, in transient
# ------------------------------------------------------------------------------

import argparse
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import function                                     # noqa: E402
from model_bench import (ROOT, SPICEINIT, BenchError,  # noqa: E402
                         defined_cells, environment, flatten, run_ngspice)
from waveform import BenchError as WaveformError, read_table  # noqa: E402

HARNESS = "benches/function.inc"
RTL = "rtl/control.sv"
COMPILED = "control.vvp"

# d_cosim's output delay. The routed port takes 2.7 to 3.9 ns from le to its
# outputs at the slow Liberty corner and 0.9 to 1.3 ns at the fast one. The
# windows are found from the outputs, so the figures do not rest on it.
PORT_DELAY = "1n"


def compile_port(folder, rtl):
    """Compile the control port for Icarus under d_cosim; return the compiled file.

    d_cosim needs a time scale, which the RTL leaves to its user, so one is
    given ahead of it.
    """
    scale = folder / "timescale.v"
    scale.write_text("`timescale 1ns / 1ps\n")
    compiled = folder / COMPILED
    done = subprocess.run(["iverilog", "-g2012", "-o", str(compiled), str(scale), str(rtl)],
                          capture_output=True, text=True)
    if done.returncode != 0 or not compiled.is_file():
        raise BenchError(f"iverilog failed on {rtl}: {done.stderr.strip() or done.returncode}")
    return compiled


def write_deck(folder, header, netlist, compiled, harness):
    """The deck: corner header, cells, the port's model and the harness."""
    lines = ["Minstep function through its control port",
             f".include {header}",
             f".include {netlist}",
             f'.model control_port d_cosim(simulation="ivlng" sim_args=["{compiled}"]'
             f" delay={PORT_DELAY})"]
    lines += flatten(ROOT / harness, defined_cells(netlist))
    lines.append(".end")
    deck = folder / "function.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="function_bench.py",
        description="Function bench: the whole circuit driven through its control port")
    parser.add_argument("--harness", default=HARNESS,
                        help=f"deck body, from the project's root (default: {HARNESS})")
    args = parser.parse_args(argv)
    try:
        folder = Path(environment("SIGNOFF_DIR")).resolve()
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(SPICEINIT)
        compiled = compile_port(folder, ROOT / RTL)
        deck = write_deck(folder, header, netlist, compiled, args.harness)
        run_ngspice(folder, deck)
        values = function.figures(read_table(folder / function.DATA_FILE, function.COLUMNS))
    except (BenchError, WaveformError) as err:
        sys.stderr.write(f"function_bench: error: {err}\n")
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
