#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# datasheet_plots.py   Datasheet plots from the model at every corner
# ------------------------------------------------------------------------------

import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt                     # noqa: E402
from matplotlib.colors import BoundaryNorm, ListedColormap  # noqa: E402
from matplotlib.lines import Line2D                 # noqa: E402
from PIL import Image                               # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sparams                                      # noqa: E402
from model_sweep import (COLUMNS, MODEL_SOURCES, MODES, STATES,  # noqa: E402
                         ModelRunError, compile_model, read_sweep, run_model)
from png_text import label                          # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
STEP_DB = sparams.STEP_DB
BAND_HZ = (3.3e9, 3.8e9)
POINTS = 101                                        # 5 MHz steps, 3.55 GHz on the grid
ERROR_HZ = (3.3e9, 3.55e9, 3.8e9)
CHECK_HZ = 3.5e9                                    # compare.csv frequency
LIMIT_DB = 0.2                                      # model against transistors
RL_LIMIT_DB = 10.0
COMPARE_HEADER = ("mode,state,model_atten_db,transistor_atten_db,"
                  "model_phase_deg,transistor_phase_deg")
FIGURES = (
    ("rms_amp_db",    "RMS amplitude error (dB)"),
    ("rms_phase_deg", "RMS phase error (deg)"),
    ("rl_db",         "min return loss (dB)"),
    ("il_db",         "reference-state IL (dB)"),
)

FIG_INCHES = (9.0, 6.0)
DPI = 100
STATE_COLOURS = ListedColormap(plt.get_cmap("viridis")(np.linspace(0.0, 0.9, STATES)))
STATE_NORM = BoundaryNorm(np.arange(-0.5, STATES), STATES)
FREQ_COLOURS = ("tab:blue", "tab:orange", "tab:green")
CORNER_COLOURS = dict(zip(CORNERS, ("black", "tab:blue", "tab:cyan", "tab:red", "tab:orange")))
MODE_NAMES = {"tx": "TX", "rx": "RX"}


class PlotError(Exception):
    """An input that the plots can't be drawn from."""


# ------------------------------------------------------------------------------
# Frequency grid
# ------------------------------------------------------------------------------

def sweep_grid(points):
    return np.linspace(BAND_HZ[0], BAND_HZ[1], points)


def grid_index(freqs, f):
    index = int(np.argmin(np.abs(freqs - f)))
    if abs(freqs[index] - f) > 1.0:
        raise PlotError(f"{f / 1e9:g} GHz is not on the {len(freqs)}-point sweep; "
                        "choose a number of points that holds it")
    return index


# ------------------------------------------------------------------------------
# Comparison with the transistors
# ------------------------------------------------------------------------------

def read_compare(path):
    """Read compare.csv; return {mode: (model dB, transistor dB)} over the states."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as err:
        raise PlotError(f"{path}: can't be read ({err})") from None
    if not lines or lines[0].strip() != COMPARE_HEADER:
        raise PlotError(f"{path}: first line is not '{COMPARE_HEADER}'")
    atten = {}
    for lineno, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.strip().split(",")
        where = f"{path}: line {lineno}"
        if len(fields) != 6 or fields[0] not in MODES or not fields[1].isdigit() \
                or int(fields[1]) >= STATES:
            raise PlotError(f"{where}: not mode,state and four numbers: '{line.strip()}'")
        key = (fields[0], int(fields[1]))
        if key in atten:
            raise PlotError(f"{where}: {key[0]} state {key[1]} repeated")
        try:
            values = [float(x) for x in fields[2:]]
        except ValueError:
            raise PlotError(f"{where}: a field is not a number: '{line.strip()}'") from None
        if not all(math.isfinite(x) for x in values):
            raise PlotError(f"{where}: a value is not finite: '{line.strip()}'")
        atten[key] = values[:2]
    for mode in MODES:
        for k in range(STATES):
            if (mode, k) not in atten:
                raise PlotError(f"{path}: {mode} state {k} is missing")
    return {mode: tuple(np.array([atten[(mode, k)][i] for k in range(STATES)]) for i in (0, 1))
            for mode in MODES}


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def relative(sweep, mode):
    """Relative attenuation (dB, loss positive) and phase (deg) to state 0."""
    s21_db = sweep[mode][:, :, COLUMNS.index("s21_db")]
    s21_deg = sweep[mode][:, :, COLUMNS.index("s21_deg")]
    return s21_db[0] - s21_db, sparams.wrap_deg(s21_deg - s21_deg[0])


def amplitude_error(atten):
    return atten - STEP_DB * np.arange(atten.shape[0])[:, None]


def rms_amplitude_error(atten):
    """RMS over the states of the amplitude error, at every frequency."""
    return np.sqrt(np.mean(amplitude_error(atten) ** 2, axis=0))


def rms_phase_error(phase):
    """RMS over the states of the relative phase, at every frequency."""
    return np.sqrt(np.mean(np.asarray(phase) ** 2, axis=0))


def return_loss(sweep, mode, port):
    return -sweep[mode][:, :, COLUMNS.index(f"s{port}{port}_db")]


def corner_figures(sweep):
    """The figures of one corner, worst over the band and both modes."""
    values = {"rms_amp_db": -np.inf, "rms_phase_deg": -np.inf, "rl_db": np.inf, "il_db": -np.inf}
    for mode in MODES:
        atten, phase = relative(sweep, mode)
        values["rms_amp_db"] = max(values["rms_amp_db"], np.max(rms_amplitude_error(atten)))
        values["rms_phase_deg"] = max(values["rms_phase_deg"], np.max(rms_phase_error(phase)))
        values["rl_db"] = min(values["rl_db"], np.min(return_loss(sweep, mode, 1)),
                              np.min(return_loss(sweep, mode, 2)))
        values["il_db"] = max(values["il_db"],
                              np.max(-sweep[mode][0, :, COLUMNS.index("s21_db")]))
    return {name: float(value) for name, value in values.items()}


def worst_corner(table, name, largest=True):
    """The corner whose figure is largest (or smallest); the first one on a tie."""
    if not table:
        raise PlotError("no corner to choose from")
    pick = max if largest else min
    return pick(table, key=lambda corner: table[corner][name])


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def new_figure(rows, columns, title):
    fig, axes = plt.subplots(rows, columns, figsize=FIG_INCHES, dpi=DPI, squeeze=False,
                             sharex=True, sharey="row", layout="constrained")
    fig.suptitle(title, fontsize=12)
    for ax in axes.flat:
        ax.grid(True, color="0.85", linewidth=0.6)
        ax.tick_params(labelsize=9)
    return fig, axes


def state_lines(ax, freqs, values):
    for k in range(STATES):
        ax.plot(freqs / 1e9, values[k], color=STATE_COLOURS(k), linewidth=0.9)
    ax.set_xlim(BAND_HZ[0] / 1e9, BAND_HZ[1] / 1e9)


def state_bar(fig, axes):
    mappable = plt.cm.ScalarMappable(norm=STATE_NORM, cmap=STATE_COLOURS)
    bar = fig.colorbar(mappable, ax=axes, ticks=[0, 4, 8, 12, 16, 20, 24, 28, 31],
                       fraction=0.04, pad=0.02)
    bar.set_label("State k (attenuation 0.5 dB x k)", fontsize=9)
    bar.ax.tick_params(labelsize=8)


def save(fig, path, words):
    """Write a figure as a palette PNG, then its comment."""
    # Written through Pillow as 256 colours: an RGBA PNG of these plots is 150
    # to 200 kB. Pillow adds no date or version, so the bytes repeat.
    fig.canvas.draw()
    pixels = np.asarray(fig.canvas.buffer_rgba())[:, :, :3]
    plt.close(fig)
    image = Image.fromarray(pixels).quantize(256, method=Image.Quantize.MEDIANCUT,
                                             dither=Image.Dither.NONE)
    image.save(path, format="PNG", optimize=True)
    label(path, words)
    return path


def corner_title(corner, why=""):
    return f"{corner}, worst: {why}" if why else corner


def plot_attenuation(path, freqs, sweeps, worst, table, words):
    fig, axes = new_figure(1, 2, "Relative attenuation of the 32 states, TX mode (RFC to TX), model")
    panels = (("tt", ""), (worst, f"RMS amplitude error {table[worst]['rms_amp_db']:.3f} dB"))
    for ax, (corner, why) in zip(axes[0], panels):
        atten, _ = relative(sweeps[corner], "tx")
        state_lines(ax, freqs, atten)
        ax.set_title(corner_title(corner, why), fontsize=10)
        ax.set_xlabel("Frequency (GHz)")
    axes[0, 0].set_ylabel("Attenuation relative to state 0 (dB)")
    state_bar(fig, axes)
    return save(fig, path, words)


def plot_errors(path, freqs, sweeps, worst_amp, worst_phase, table, words):
    fig, axes = new_figure(2, 2, "Amplitude and phase error of every state, model")
    indices = [grid_index(freqs, f) for f in ERROR_HZ]
    states = np.arange(STATES)
    panels = (
        (0, 0, "tt", "", "amp"),
        (0, 1, worst_amp, f"RMS amplitude error {table[worst_amp]['rms_amp_db']:.3f} dB", "amp"),
        (1, 0, "tt", "", "phase"),
        (1, 1, worst_phase, f"RMS phase error {table[worst_phase]['rms_phase_deg']:.2f} deg", "phase"),
    )
    for row, column, corner, why, kind in panels:
        ax = axes[row, column]
        for mode, style in zip(MODES, ("-", "--")):
            atten, phase = relative(sweeps[corner], mode)
            values = amplitude_error(atten) if kind == "amp" else phase
            for index, colour in zip(indices, FREQ_COLOURS):
                ax.plot(states, values[:, index], style, color=colour, linewidth=1.0,
                        marker="o" if mode == "tx" else None, markersize=2.5)
        ax.axhline(0.0, color="0.4", linewidth=0.7)
        ax.set_title(corner_title(corner, why), fontsize=10)
    axes[0, 0].set_ylabel("Amplitude error (dB)")
    axes[1, 0].set_ylabel("Phase error, relative to state 0 (deg)")
    for ax in axes[1]:
        ax.set_xlabel("State k")
        ax.set_xlim(-0.5, STATES - 0.5)
        ax.set_xticks(range(0, STATES, 4))
    handles = [Line2D([], [], color=colour, linewidth=1.5, label=f"{f / 1e9:.2f} GHz")
               for f, colour in zip(ERROR_HZ, FREQ_COLOURS)]
    handles += [Line2D([], [], color="0.3", linestyle="-", marker="o", markersize=2.5, label="TX mode"),
                Line2D([], [], color="0.3", linestyle="--", label="RX mode")]
    fig.legend(handles=handles, loc="outside lower center", ncol=5, fontsize=9, frameon=False)
    return save(fig, path, words)


def plot_return_loss(path, freqs, sweeps, worst, table, words):
    fig, axes = new_figure(2, 2, "Return loss of the 32 states, TX mode, model")
    panels = (("tt", ""), (worst, f"smallest return loss {table[worst]['rl_db']:.1f} dB"))
    for row, (port, name) in enumerate(((1, "RFC"), (2, "TX"))):
        for column, (corner, why) in enumerate(panels):
            ax = axes[row, column]
            state_lines(ax, freqs, return_loss(sweeps[corner], "tx", port))
            ax.axhline(RL_LIMIT_DB, color="tab:red", linestyle="--", linewidth=1.0)
            if row == 0:
                ax.set_title(corner_title(corner, why), fontsize=10)
        axes[row, 0].set_ylabel(f"{name} port return loss (dB)")
    for ax in axes[1]:
        ax.set_xlabel("Frequency (GHz)")
    for ax in axes[:, 0]:
        ax.set_ylim(bottom=0.0)
    axes[0, 0].text(0.02, RL_LIMIT_DB, f" {RL_LIMIT_DB:g} dB limit", color="tab:red", fontsize=8,
                    va="bottom", transform=axes[0, 0].get_yaxis_transform())
    state_bar(fig, axes)
    return save(fig, path, words)


def plot_model_vs_transistors(path, compares, words):
    fig, axes = new_figure(1, 2, f"Model minus transistors, relative attenuation at "
                                 f"{CHECK_HZ / 1e9:g} GHz, every corner")
    states = np.arange(STATES)
    span = 1.5 * LIMIT_DB
    for ax, mode in zip(axes[0], MODES):
        largest = 0.0
        for corner, compare in compares.items():
            model, transistors = compare[mode]
            ax.plot(states, model - transistors, color=CORNER_COLOURS[corner], marker="o",
                    markersize=3, linewidth=1.0, label=corner)
            largest = max(largest, float(np.max(np.abs(model - transistors))))
        for limit in (-LIMIT_DB, LIMIT_DB):
            ax.axhline(limit, color="tab:red", linestyle="--", linewidth=1.0)
        ax.axhline(0.0, color="0.4", linewidth=0.7)
        ax.set_title(f"{MODE_NAMES[mode]} mode (RFC to {MODE_NAMES[mode]}), "
                     f"largest {largest:.3f} dB", fontsize=10)
        ax.set_xlabel("State k")
        ax.set_xlim(-0.5, STATES - 0.5)
        ax.set_xticks(range(0, STATES, 4))
        span = max(span, 1.1 * largest)
    axes[0, 0].set_ylim(-span, span)
    axes[0, 0].set_ylabel("Model minus transistors (dB)")
    handles = axes[0, 0].get_legend_handles_labels()[0]
    handles.append(Line2D([], [], color="tab:red", linestyle="--", label=f"+/-{LIMIT_DB:g} dB limit"))
    fig.legend(handles=handles, loc="outside lower center", ncol=6, fontsize=9, frameon=False)
    return save(fig, path, words)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def shown(path):
    """A path as the project names it, relative to the repository when inside it."""
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def check_inputs(model, params, compare):
    """Every input, named, before any run."""
    files = [model / name for name in MODEL_SOURCES]
    files += [params / f"{corner}.params" for corner in CORNERS]
    files += [compare / corner / "compare.csv" for corner in CORNERS]
    missing = [f for f in files if not f.is_file() or not os.access(f, os.R_OK)]
    if missing:
        names = "\n  ".join(shown(f) for f in missing)
        raise PlotError(f"missing or unreadable input:\n  {names}\n"
                        "make model writes the parameter sets and the compare files")


def print_table(table):
    print("Model figures per corner, worst over 3.3 to 3.8 GHz and both modes")
    print(f"  {'corner':<8}" + "".join(f"{text:>26}" for _, text in FIGURES))
    for corner, values in table.items():
        print(f"  {corner:<8}" + "".join(f"{values[name]:>26.3f}" for name, _ in FIGURES))


def draw(out, freqs, sweeps, table, compares, model_words, compare_words):
    """Write the four plots; return a line on each."""
    worst_amp = worst_corner(table, "rms_amp_db")
    worst_phase = worst_corner(table, "rms_phase_deg")
    worst_rl = worst_corner(table, "rl_db", largest=False)
    amp = {corner: f"{table[corner]['rms_amp_db']:.3f} dB" for corner in table}
    phase = {corner: f"{table[corner]['rms_phase_deg']:.2f} deg" for corner in table}
    rl = {corner: f"{table[corner]['rl_db']:.2f} dB" for corner in table}
    at = ", ".join(f"{f / 1e9:.2f}" for f in ERROR_HZ)
    lines = []

    # Attenuation
    path = plot_attenuation(out / "datasheet_attenuation.png", freqs, sweeps, worst_amp,
                            table, model_words)
    lines.append(f"{shown(path)}: TX mode, tt ({amp['tt']}) and {worst_amp} "
                 f"(largest RMS amplitude error, {amp[worst_amp]})")

    # Errors
    path = plot_errors(out / "datasheet_errors.png", freqs, sweeps, worst_amp, worst_phase,
                       table, model_words)
    lines.append(f"{shown(path)}: both modes at {at} GHz; amplitude tt ({amp['tt']}) and "
                 f"{worst_amp} ({amp[worst_amp]}); phase tt ({phase['tt']}) and {worst_phase} "
                 f"(largest RMS phase error, {phase[worst_phase]})")

    # Return loss
    path = plot_return_loss(out / "datasheet_return_loss.png", freqs, sweeps, worst_rl,
                            table, model_words)
    lines.append(f"{shown(path)}: TX mode, RFC and TX ports, tt ({rl['tt']}) and {worst_rl} "
                 f"(smallest return loss, {rl[worst_rl]})")

    # Model against transistors
    path = plot_model_vs_transistors(out / "datasheet_model_vs_transistors.png", compares,
                                     compare_words)
    gaps = {corner: max(float(np.max(np.abs(m - t))) for m, t in compare.values())
            for corner, compare in compares.items()}
    far = max(gaps, key=gaps.get)
    lines.append(f"{shown(path)}: every corner at {CHECK_HZ / 1e9:g} GHz, largest "
                 f"|model - transistors| {gaps[far]:.3f} dB at {far} (limit {LIMIT_DB:g} dB; "
                 + ", ".join(f"{corner} {gap:.3f}" for corner, gap in gaps.items()) + ")")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="datasheet_plots.py",
                                     description="Datasheet plots from the model at every corner")
    parser.add_argument("--model", type=Path, default=ROOT / "model",
                        help="folder of minstep.sv and sweep_tb.sv (default model)")
    parser.add_argument("--params", type=Path, default=ROOT / "model" / "params",
                        help="folder of CORNER.params (default model/params)")
    parser.add_argument("--compare", type=Path, default=ROOT / "build" / "model" / "spec" / "model",
                        help="folder of CORNER/compare.csv (default build/model/spec/model)")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "datasheet",
                        help="folder of the model runs (default build/datasheet)")
    parser.add_argument("-o", "--output", type=Path, default=ROOT / "doc",
                        help="folder of the PNG files (default doc)")
    parser.add_argument("--points", type=int, default=POINTS,
                        help=f"points of the band sweep (default {POINTS})")
    parser.add_argument("-j", "--jobs", type=int, default=2,
                        help="model runs at once (default 2)")
    args = parser.parse_args(argv)
    generator = "Generated by scripts/datasheet_plots.py (make datasheet)"
    sources = " and ".join(shown(args.model / name) for name in MODEL_SOURCES)
    model_words = (f"{generator} from the model ({sources}) with the parameter sets "
                   f"{shown(args.params)}/CORNER.params, CORNER in {', '.join(CORNERS)}")
    compare_words = (f"{generator} from {shown(args.compare)}/CORNER/compare.csv, "
                     f"CORNER in {', '.join(CORNERS)}")
    try:
        check_inputs(args.model, args.params, args.compare)
        freqs = sweep_grid(args.points)
        for f in ERROR_HZ:
            grid_index(freqs, f)
        compares = {corner: read_compare(args.compare / corner / "compare.csv")
                    for corner in CORNERS}

        # Model runs
        args.work.mkdir(parents=True, exist_ok=True)
        binary = compile_model(args.model, args.work)
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            outs = list(pool.map(lambda corner: run_model(
                binary, (args.params / f"{corner}.params").resolve(),
                args.work / f"{corner}.txt", BAND_HZ[0], BAND_HZ[1], args.points), CORNERS))
        sweeps = {corner: read_sweep(out, freqs) for corner, out in zip(CORNERS, outs)}
        table = {corner: corner_figures(sweep) for corner, sweep in sweeps.items()}

        # Plots
        args.output.mkdir(parents=True, exist_ok=True)
        lines = draw(args.output, freqs, sweeps, table, compares, model_words, compare_words)
    except (PlotError, ModelRunError) as err:
        sys.stderr.write(f"datasheet_plots: error: {err}\n")
        return 1
    for line in lines:
        print(line)
    print_table(table)
    return 0


if __name__ == "__main__":
    sys.exit(main())
