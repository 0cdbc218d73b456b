#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# control_bench.py   Control port benches in Icarus
# ------------------------------------------------------------------------------

import argparse
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PARAMS = ROOT / "model" / "params" / "tt.params"
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (-?\d+)$")

# name, top module, sources, figures printed as {bench's name: ours}
BENCHES = (
    ("control_tb", ("rtl/control_tb.sv", "model/minstep_top.sv", "model/minstep.sv", "rtl/control.sv"),
     {"failures": "control_failures", "cases": "control_cases"}),
    ("control_reset_tb", ("rtl/control_reset_tb.sv", "rtl/control.sv"),
     {"unknown_outputs": "reset_unknowns"}),
)


class BenchError(Exception):
    """A bench that did not compile, run or print its figures."""


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

def parse_figures(text, names, what):
    """Read 'name = integer' for each of names; every one must appear exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match[1] in names:
            if match[1] in found:
                raise BenchError(f"{what}: '{match[1]} =' is printed twice")
            found[match[1]] = int(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{what}: no '{missing[0]} =' line; the bench did not finish")
    if "cases" in found and found["cases"] <= 0:
        raise BenchError(f"{what}: ran no case")
    return found


# ------------------------------------------------------------------------------
# Icarus
# ------------------------------------------------------------------------------

def run_tool(command, what, log):
    try:
        result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed; it {what}") from None
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        said = (result.stderr.strip() or result.stdout.strip()).splitlines()
        reason = said[-1] if said else f"exit status {result.returncode}"
        raise BenchError(f"{command[0]} failed ({reason}); it {what}; see {log}")
    return result.stdout


def run_bench(name, sources, work):
    binary = work / f"{name}.vvp"
    binary.unlink(missing_ok=True)
    run_tool(["iverilog", "-g2012", "-s", name, "-o", str(binary), *(str(ROOT / s) for s in sources)],
             f"compiles {name}", work / f"{name}.compile.log")
    if not binary.is_file():
        raise BenchError(f"iverilog wrote no {binary}")
    return run_tool(["vvp", "-n", str(binary), f"+params={PARAMS}"], f"runs {name}", work / f"{name}.log")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the control port's benches in Icarus.")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR"),
                        help="folder for the compiled benches and logs (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.work:
        print("control_bench: no $SIGNOFF_DIR and no --work", file=sys.stderr)
        return 2
    work = Path(args.work).resolve()
    work.mkdir(parents=True, exist_ok=True)

    start = time.monotonic()
    figures = {}
    try:
        for name, sources, printed in BENCHES:
            text = run_bench(name, sources, work)
            for line in text.splitlines():
                if line.startswith(("FAIL", "UNKNOWN")):
                    print(f"# {line}")
            found = parse_figures(text, list(printed), name)
            figures.update({printed[key]: value for key, value in found.items()})
    except BenchError as error:
        print(f"control_bench: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# cpu {used.ru_utime + used.ru_stime:.2f} s user+system, "
          f"wall {time.monotonic() - start:.2f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
