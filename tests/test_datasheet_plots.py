# ------------------------------------------------------------------------------
# test_datasheet_plots.py   Tests of the datasheet plots script
# ------------------------------------------------------------------------------

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest
from PIL import Image

ROOT = Path(__file__).resolve().parents[1]
SCRIPTS = ROOT / "scripts"
sys.path.insert(0, str(SCRIPTS))

_spec = importlib.util.spec_from_file_location("datasheet_plots", SCRIPTS / "datasheet_plots.py")
plots = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(plots)
png_text = sys.modules["png_text"]

GRID = np.linspace(3.3e9, 3.8e9, 3)
POINTS = 11                                 # 50 MHz steps, 3.55 GHz on the grid
STATES = 32

# Per corner: amplitude error scale (dB), phase slope (deg per state), return loss (dB)
CORNERS = {
    "tt":      (0.05, 0.02, 20.0),
    "ss_hot":  (0.08, 0.03, 12.0),
    "ss_cold": (0.15, 0.02, 15.0),
    "ff_hot":  (0.04, 0.09, 16.0),
    "ff_cold": (0.07, 0.01, 14.0),
}

# Echoes the table named by +params, as the model prints its sweep
STAND_IN_BENCH = """module sweep_tb;
  string path, line;
  integer fd, code;
  initial begin
    if (!$value$plusargs("params=%s", path)) $fatal(1, "no +params");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open %s", path);
    while (!$feof(fd)) begin
      code = $fgets(line, fd);
      if (code > 0) $write("%s", line);
    end
    $fclose(fd);
    $finish(0);
  end
endmodule
"""


def model_lines(freqs, amp=0.05, slope=0.02, rl=20.0):
    """Lines of the model's output for a made-up part."""
    lines = ["# Minstep model sweep", "# mode state freq s21_db s21_deg s12_db s12_deg s11_db s22_db"]
    for mode in ("tx", "rx"):
        for k in range(STATES):
            for i, f in enumerate(freqs):
                s21_db = -3.5 - 0.5 * k - amp * np.sin(k) - 0.1 * i
                s21_deg = -20.0 + slope * k * (1 + i)
                s11_db = -rl - 0.1 * k - i
                s22_db = -rl - 2.0
                lines.append(f"{mode} {k} {f:.6e} {s21_db:.6f} {s21_deg:.5f} {s21_db:.6f} "
                             f"{s21_deg:.5f} {s11_db:.6f} {s22_db:.6f}")
    return lines


def write_lines(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def compare_lines(offset=0.0):
    lines = [plots.COMPARE_HEADER]
    for mode in ("tx", "rx"):
        for k in range(STATES):
            lines.append(f"{mode},{k},{0.5 * k + offset:.6f},{0.5 * k:.6f},0.1,0.0")
    return lines


# ------------------------------------------------------------------------------
# Reading the model's output
# ------------------------------------------------------------------------------

def test_reads_every_state_and_mode(tmp_path):
    sweep = plots.read_sweep(write_lines(tmp_path / "tt.txt", model_lines(GRID)), GRID)
    assert set(sweep) == {"tx", "rx"}
    assert sweep["tx"].shape == (STATES, len(GRID), len(plots.COLUMNS))
    assert sweep["rx"][31, 2, 0] == pytest.approx(-3.5 - 15.5 - 0.05 * np.sin(31) - 0.2, abs=1e-6)


@pytest.mark.parametrize("field, value, message", [
    (8, None, "holds 8 fields, expected 9"),
    (4, "-1.2.3", "not a number"),
    (4, "nan", "not finite"),
    (0, "TX", "mode 'TX' is not tx or rx"),
    (1, "32", "state '32' is not 0 to 31"),
    (1, "-1", "state '-1' is not 0 to 31"),
])
def test_short_or_garbled_line_fails(tmp_path, field, value, message):
    lines = model_lines(GRID)
    words = lines[40].split()
    if value is None:
        words = words[:field]
    else:
        words[field] = value
    lines[40] = " ".join(words)
    path = write_lines(tmp_path / "tt.txt", lines)
    with pytest.raises(plots.ModelRunError, match=f"tt.txt: line 41: .*{message}"):
        plots.read_sweep(path, GRID)


def test_finish_message_of_the_simulator_fails(tmp_path):
    lines = model_lines(GRID) + ["model/sweep_tb.sv:80: $finish called at 0 (1s)"]
    with pytest.raises(plots.ModelRunError, match="holds 6 fields"):
        plots.read_sweep(write_lines(tmp_path / "tt.txt", lines), GRID)


def test_missing_state_fails(tmp_path):
    lines = [line for line in model_lines(GRID) if not line.startswith("rx 7 ")]
    with pytest.raises(plots.ModelRunError, match="tt.txt: rx state 7 is missing"):
        plots.read_sweep(write_lines(tmp_path / "tt.txt", lines), GRID)


def test_missing_point_fails(tmp_path):
    lines = [line for line in model_lines(GRID) if not line.startswith("tx 12 3.8")]
    with pytest.raises(plots.ModelRunError, match="tx state 12 holds 2 of 3 frequencies"):
        plots.read_sweep(write_lines(tmp_path / "tt.txt", lines), GRID)


def test_repeated_or_off_grid_point_fails(tmp_path):
    lines = model_lines(GRID)
    lines.insert(3, lines[2])
    with pytest.raises(plots.ModelRunError, match="line 4: tx state 0 .* off the 3-point grid or repeated"):
        plots.read_sweep(write_lines(tmp_path / "tt.txt", lines), GRID)
    with pytest.raises(plots.ModelRunError, match="line 3: tx state 0 at 3.3 GHz"):
        plots.read_sweep(tmp_path / "tt.txt", np.linspace(3.4e9, 3.8e9, 3))


def test_tx_line_after_rx_fails(tmp_path):
    lines = model_lines(GRID)
    lines.append(lines[2])
    with pytest.raises(plots.ModelRunError, match="a tx line after the rx lines"):
        plots.read_sweep(write_lines(tmp_path / "tt.txt", lines), GRID)


def test_missing_output_fails(tmp_path):
    with pytest.raises(plots.ModelRunError, match="absent.txt: can't be read"):
        plots.read_sweep(tmp_path / "absent.txt", GRID)


def test_reads_compare_file(tmp_path):
    compare = plots.read_compare(write_lines(tmp_path / "compare.csv", compare_lines(0.01)))
    model, transistors = compare["rx"]
    assert model[4] - transistors[4] == pytest.approx(0.01)


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[1:], "first line is not"),
    (lambda lines: lines[:-1], "rx state 31 is missing"),
    (lambda lines: lines + [lines[5]], "line 66: tx state 4 repeated"),
    (lambda lines: lines[:3] + ["tx,2,0.5,x,0,0"] + lines[4:], "line 4: a field is not a number"),
    (lambda lines: lines[:3] + ["tx,2,0.5"] + lines[4:], "line 4: not mode,state"),
])
def test_faulty_compare_file_fails(tmp_path, edit, message):
    path = write_lines(tmp_path / "compare.csv", edit(compare_lines()))
    with pytest.raises(plots.PlotError, match=f"compare.csv: {message}"):
        plots.read_compare(path)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_rms_errors_hand_worked():
    # Errors 0, 0.1, -0.1, 0 dB over four states: sqrt(0.02 / 4)
    atten = np.array([[0.0], [0.6], [0.9], [1.5]])
    assert plots.rms_amplitude_error(atten)[0] == pytest.approx(np.sqrt(0.005))

    # Phases 0, 3, -4, 0 deg: sqrt(25 / 4)
    phase = np.array([[0.0], [3.0], [-4.0], [0.0]])
    assert plots.rms_phase_error(phase)[0] == pytest.approx(2.5)


def test_relative_phase_wraps(tmp_path):
    lines = model_lines(GRID)
    lines = [line.replace(" -20.00000 ", " 179.00000 ", 1) if line.startswith("tx 0 ") else line
             for line in lines]
    lines = [line.replace(" -19.98000 ", " -179.00000 ", 1) if line.startswith("tx 1 3.3") else line
             for line in lines]
    sweep = plots.read_sweep(write_lines(tmp_path / "tt.txt", lines), GRID)
    _, phase = plots.relative(sweep, "tx")
    assert phase[1, 0] == pytest.approx(2.0)


def test_corner_figures(tmp_path):
    sweep = plots.read_sweep(write_lines(tmp_path / "tt.txt", model_lines(GRID, rl=15.0)), GRID)
    values = plots.corner_figures(sweep)
    k = np.arange(STATES)
    assert values["rms_amp_db"] == pytest.approx(np.sqrt(np.mean((0.05 * np.sin(k)) ** 2)), abs=1e-5)
    assert values["rms_phase_deg"] == pytest.approx(np.sqrt(np.mean((0.06 * k) ** 2)), abs=1e-4)
    assert values["rl_db"] == pytest.approx(15.0)
    assert values["il_db"] == pytest.approx(3.7)


def test_worst_corner_choice():
    table = {
        "tt":      {"rms_amp_db": 0.10, "rl_db": 14.0},
        "ss_hot":  {"rms_amp_db": 0.13, "rl_db": 11.8},
        "ss_cold": {"rms_amp_db": 0.13, "rl_db": 12.5},
        "ff_hot":  {"rms_amp_db": 0.08, "rl_db": 15.0},
    }
    assert plots.worst_corner(table, "rms_amp_db") == "ss_hot"
    assert plots.worst_corner(table, "rl_db", largest=False) == "ss_hot"
    assert plots.worst_corner(table, "rl_db") == "ff_hot"
    with pytest.raises(plots.PlotError):
        plots.worst_corner({}, "rl_db")


def test_label_adds_comment(tmp_path):
    path = tmp_path / "plain.png"
    Image.new("RGB", (8, 8), "white").save(path)
    png_text.label(path, "Generated by a test")
    with Image.open(path) as image:
        image.load()
        assert image.info["Comment"] == "Generated by a test"


# ------------------------------------------------------------------------------
# Whole script on a stand-in model in Icarus
# ------------------------------------------------------------------------------

@pytest.fixture
def inputs(tmp_path):
    """A stand-in model, parameter sets and compare files for every corner."""
    model = tmp_path / "model"
    model.mkdir()
    (model / "minstep.sv").write_text("module minstep;\nendmodule\n")
    (model / "sweep_tb.sv").write_text(STAND_IN_BENCH)
    freqs = plots.sweep_grid(POINTS)
    params = tmp_path / "params"
    params.mkdir()
    for offset, (corner, (amp, slope, rl)) in enumerate(CORNERS.items()):
        write_lines(params / f"{corner}.params", model_lines(freqs, amp, slope, rl))
        (tmp_path / "compare" / corner).mkdir(parents=True)
        write_lines(tmp_path / "compare" / corner / "compare.csv", compare_lines(0.01 * offset))
    return tmp_path


def run_main(capsys, folder, out):
    code = plots.main(["--model", str(folder / "model"), "--params", str(folder / "params"),
                       "--compare", str(folder / "compare"), "--work", str(folder / "work"),
                       "-o", str(out), "--points", str(POINTS)])
    stdout, stderr = capsys.readouterr()
    return code, stdout, stderr


def test_writes_the_plots(inputs, capsys):
    code, stdout, stderr = run_main(capsys, inputs, inputs / "doc")
    assert code == 0, stderr
    assert "datasheet_attenuation.png: TX mode, tt (0.035 dB) and ss_cold" in stdout
    assert "and ff_hot (largest RMS phase error, 17.86 deg)" in stdout
    assert "RFC and TX ports, tt (20.00 dB) and ss_hot (smallest return loss, 12.00 dB)" in stdout
    assert "largest |model - transistors| 0.040 dB at ff_cold" in stdout
    assert len([line for line in stdout.splitlines() if line.startswith("  ss_hot ")]) == 1

    names = ("attenuation", "errors", "return_loss", "model_vs_transistors")
    for name in names:
        path = inputs / "doc" / f"datasheet_{name}.png"
        assert path.stat().st_size < 120_000
        with Image.open(path) as image:
            image.load()
            assert image.size == (900, 600)
            assert image.info["Comment"].startswith(
                "Generated by scripts/datasheet_plots.py (make datasheet) from ")
            assert "Software" not in image.info

    # Same inputs, same bytes
    code, _, stderr = run_main(capsys, inputs, inputs / "again")
    assert code == 0, stderr
    for name in names:
        first = (inputs / "doc" / f"datasheet_{name}.png").read_bytes()
        assert first == (inputs / "again" / f"datasheet_{name}.png").read_bytes()


def test_missing_input_fails_before_any_run(inputs, capsys):
    (inputs / "params" / "ff_hot.params").unlink()
    (inputs / "compare" / "tt" / "compare.csv").unlink()
    code, stdout, stderr = run_main(capsys, inputs, inputs / "doc")
    assert code == 1
    assert "ff_hot.params" in stderr and "tt/compare.csv" in stderr
    assert not (inputs / "doc").exists()
    assert not (inputs / "work").exists()


def test_garbled_model_output_fails(inputs, capsys):
    params = inputs / "params" / "ss_cold.params"
    params.write_text(params.read_text().replace("rx 5 ", "rx 5", 1))
    code, stdout, stderr = run_main(capsys, inputs, inputs / "doc")
    assert code == 1
    assert "ss_cold.txt: line" in stderr and "holds 8 fields" in stderr
    assert not list((inputs / "doc").glob("*.png"))


def test_stopped_model_fails(inputs, capsys):
    (inputs / "model" / "sweep_tb.sv").write_text(
        "module sweep_tb;\ninitial $fatal(1, \"no parameter set\");\nendmodule\n")
    code, stdout, stderr = run_main(capsys, inputs, inputs / "doc")
    assert code == 1
    assert "the model stopped on" in stderr and "tt.params (FATAL: " in stderr
    assert "no parameter set" in stderr
