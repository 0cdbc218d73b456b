# ------------------------------------------------------------------------------
# test_sparams.py   Tests of the S-parameter bench's figures script
# ------------------------------------------------------------------------------

import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "sparams.py"
CASES = ROOT / "tests" / "cases"

_spec = importlib.util.spec_from_file_location("sparams", SCRIPT)
sparams = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(sparams)

BAND = np.linspace(3.3e9, 3.8e9, 11)        # the 11-point band grid
MISMATCH = np.array([3.3e9, 3.55e9, 3.8e9])  # the mismatch bench's grid
F0 = 5                                        # index of 3.55 GHz in BAND
MODES = ("tx", "rx")
STATES = 32


def db(x):
    return 20.0 * np.log10(np.abs(x))


def deg(x):
    return np.degrees(np.angle(x))


def run_cli(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True, timeout=60)


def run_main(capsys, *args):
    """The command line in this process: exit code, stdout, stderr."""
    try:
        code = sparams.main([str(a) for a in args])
    except SystemExit as stop:
        code = stop.code
    out, err = capsys.readouterr()
    return code, out, err


# ------------------------------------------------------------------------------
# 1 and 2. Asymmetric pi network
# ------------------------------------------------------------------------------

# At 3.55 GHz, port 1 at the 100 ohm // 1 pF arm, from the design review.
TYPED = {"s11_db": -6.78, "s22_db": -16.93, "s21_db": -6.73, "s21_deg": -26.7}


def pi_abcd(f, swapped=False):
    """S of the pi network from its ABCD matrix, shape (freqs, 2, 2), 50 ohm."""
    z0 = 50.0
    s = np.empty((len(f), 2, 2), dtype=complex)
    for n, freq in enumerate(f):
        arm1 = np.array([[1, 0], [1 / 100 + 2j * np.pi * freq * 1e-12, 1]])
        series = np.array([[1, 30], [0, 1]], dtype=complex)
        arm2 = np.array([[1, 0], [1 / 200, 1]], dtype=complex)
        chain = (arm1, series, arm2) if not swapped else (arm2, series, arm1)
        (a, b), (c, d) = chain[0] @ chain[1] @ chain[2]
        den = a + b / z0 + c * z0 + d
        s[n] = np.array([[a + b / z0 - c * z0 - d, 2 * (a * d - b * c)],
                         [2, -a + b / z0 - c * z0 + d]]) / den
    return s


@pytest.fixture(scope="module")
def pi_files(tmp_path_factory):
    """pi_network.s2p and pi_swapped.s2p, written by one ngspice run."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("pi")
    run = subprocess.run([ngspice, "-b", str(CASES / "pi_network.sp")], cwd=folder,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    return folder / "pi_network.s2p", folder / "pi_swapped.s2p"


def test_typed_answer_is_the_abcd_answer():
    s = pi_abcd([3.55e9])[0]
    assert db(s[0, 0]) == pytest.approx(TYPED["s11_db"], abs=0.005)
    assert db(s[1, 1]) == pytest.approx(TYPED["s22_db"], abs=0.005)
    assert db(s[1, 0]) == pytest.approx(TYPED["s21_db"], abs=0.005)
    assert deg(s[1, 0]) == pytest.approx(TYPED["s21_deg"], abs=0.05)


def check_against_abcd(s, exact):
    assert np.allclose(db(s), db(exact), atol=0.01, rtol=0)
    assert np.allclose(deg(s), deg(exact), atol=0.1, rtol=0)


def test_pi_network(pi_files):
    s = sparams.read_s2p(pi_files[0], BAND)
    assert s.shape == (11, 2, 2)
    assert db(s[F0, 0, 0]) == pytest.approx(TYPED["s11_db"], abs=0.01)
    assert db(s[F0, 1, 1]) == pytest.approx(TYPED["s22_db"], abs=0.01)
    assert db(s[F0, 1, 0]) == pytest.approx(TYPED["s21_db"], abs=0.01)
    assert deg(s[F0, 1, 0]) == pytest.approx(TYPED["s21_deg"], abs=0.1)
    check_against_abcd(s, pi_abcd(BAND))


def test_pi_network_ports_swapped(pi_files):
    s = sparams.read_s2p(pi_files[1], BAND)
    assert db(s[F0, 0, 0]) == pytest.approx(TYPED["s22_db"], abs=0.01)
    assert db(s[F0, 1, 1]) == pytest.approx(TYPED["s11_db"], abs=0.01)
    assert db(s[F0, 1, 0]) == pytest.approx(TYPED["s21_db"], abs=0.01)
    assert deg(s[F0, 1, 0]) == pytest.approx(TYPED["s21_deg"], abs=0.1)
    check_against_abcd(s, pi_abcd(BAND, swapped=True))


# ------------------------------------------------------------------------------
# Synthetic files
# ------------------------------------------------------------------------------

def touchstone(freqs, s):
    """Touchstone 2-port text as ngspice's wrs2p writes it (S11 S21 S12 S22)."""
    lines = ["!2-port S-parameter file", "!Title: synthetic", "# Hz S RI R 50",
             "!freq ReS11 ImS11 ReS21 ImS21 ReS12 ImS12 ReS22 ImS22"]
    for f, m in zip(freqs, s):
        values = (m[0, 0], m[1, 0], m[0, 1], m[1, 1])
        lines.append(f" {f:.9e} " + " ".join(f"{v.real: .10e} {v.imag: .10e}" for v in values))
    return "\n".join(lines) + "\n"


def write_set(folder, freqs, sparam, modes=MODES):
    """Write folder/MODE_NN.s2p, S = sparam(mode, freq index, state) (2 x 2)."""
    for mode in modes:
        for k in range(STATES):
            s = np.array([sparam(mode, i, k) for i in range(len(freqs))])
            (folder / f"{mode}_{k:02d}.s2p").write_text(touchstone(freqs, s))
    return folder


def pad(loss_db, phase_deg):
    return 10 ** (-loss_db / 20) * np.exp(1j * np.radians(phase_deg))


def ideal(mode, i, k):
    """A 2 dB pad plus 0.5 dB per state; S11 0.1, S22 0.08, S12 3 dB below S21."""
    return np.array([[0.1, pad(2 + 0.5 * k + 3, 40)],
                     [pad(2 + 0.5 * k, -30 - 10 * i), 0.08]])


# ------------------------------------------------------------------------------
# 3. Missing, garbled and truncated files
# ------------------------------------------------------------------------------

def edit(name, change):
    """Rewrite one file's lines with change(lines)."""
    def apply(folder):
        path = folder / name
        path.write_text("".join(change(path.read_text().splitlines(keepends=True))))
    return apply


def delete(*names):
    def apply(folder):
        for name in names:
            (folder / name).unlink()
    return apply


def cut_row(line):
    return " ".join(line.split()[:5]) + "\n"


def row_of(lines, ghz):
    return next(n for n, x in enumerate(lines) if x.startswith(f" {ghz * 1e9:.9e}"))


FAULTS = {
    "missing_state": (delete("tx_17.s2p"), "tx_17.s2p", "missing file"),
    "missing_mode": (delete(*[f"rx_{k:02d}.s2p" for k in range(STATES)]),
                     "rx_00.s2p", "missing file"),
    "empty_file": (edit("tx_00.s2p", lambda x: []), "tx_00.s2p", "empty file"),
    "missing_point": (edit("rx_05.s2p", lambda x: x[:row_of(x, 3.55)] + x[row_of(x, 3.55) + 1:]),
                      "rx_05.s2p", "missing frequency 3.55 GHz"),
    "cut_at_line_end": (edit("tx_30.s2p", lambda x: x[:-1]), "tx_30.s2p",
                        "missing frequency 3.8 GHz"),
    "extra_point": (edit("tx_31.s2p", lambda x: x + [x[-1].replace("3.8000", "3.8500")]),
                    "tx_31.s2p", "extra frequency 3.85 GHz"),
    "shifted_point": (edit("rx_20.s2p", lambda x: [r.replace("3.300000000e+09", "3.300000010e+09")
                                                   for r in x]),
                      "rx_20.s2p", "missing frequency 3.3 GHz"),
    "cut_mid_row": (edit("rx_31.s2p", lambda x: x[:-1] + [cut_row(x[-1])]),
                    "rx_31.s2p", "line 15: holds 5 values, expected 9"),
    "cut_mid_row_inside": (edit("tx_08.s2p", lambda x: x[:6] + [cut_row(x[6])] + x[7:]),
                           "tx_08.s2p", "line 7: holds 5 values, expected 9"),
    "text_in_number": (edit("tx_03.s2p", lambda x: x[:9] + [x[9].replace("e-01", "x-01", 1)]
                            + x[10:]),
                       "tx_03.s2p", "line 10: '1.0000000000x-01' is not a number"),
    "nan": (edit("rx_12.s2p", lambda x: x[:8] + [x[8].replace(x[8].split()[3], "nan")] + x[9:]),
            "rx_12.s2p", "line 9: value 'nan' is not finite"),
    "no_option_line": (edit("tx_09.s2p", lambda x: [r for r in x if not r.startswith("#")]),
                       "tx_09.s2p", "data before the option line"),
    "reference_75": (edit("rx_00.s2p", lambda x: [r.replace("R 50", "R 75") for r in x]),
                     "rx_00.s2p", "reference is 75 ohm, expected 50"),
    "binary": (lambda folder: (folder / "tx_22.s2p").write_bytes(b"\x89PNG\r\n\x1a\n\x00\xff"),
               "tx_22.s2p", "can't be read"),
}


@pytest.mark.parametrize("fault", FAULTS)
def test_bad_file_fails(tmp_path, capsys, fault):
    change, name, message = FAULTS[fault]
    folder = write_set(tmp_path, BAND, ideal)
    change(folder)
    with pytest.raises(sparams.SparamsError) as raised:
        sparams.read_set(folder, BAND)
    assert str(raised.value).startswith(str(folder / name) + ": ")
    assert message in str(raised.value)
    code, out, err = run_main(capsys, folder)
    assert code == 1
    assert out == ""
    assert err == f"sparams: error: {raised.value}\n"


def test_bad_file_fails_on_the_command_line(tmp_path):
    folder = write_set(tmp_path, BAND, ideal)
    FAULTS["cut_mid_row"][0](folder)
    run = run_cli(folder)
    assert run.returncode == 1
    assert run.stdout == ""
    assert run.stderr == (f"sparams: error: {folder / 'rx_31.s2p'}: line 15: holds 5 values, "
                          "expected 9 (frequency and 4 complex S-parameters)\n")


def test_grid_other_than_asked_fails(tmp_path, capsys):
    folder = write_set(tmp_path, BAND, ideal)
    code, out, err = run_main(capsys, folder, "--freqs", "3.3e9,3.55e9,3.8e9")
    assert (code, out) == (1, "")
    assert err.startswith(f"sparams: error: {folder / 'tx_00.s2p'}: extra frequency 3.35 GHz")
    assert err.count("\n") == 1
    folder = tmp_path / "three"
    folder.mkdir()
    write_set(folder, MISMATCH, ideal)
    code, out, err = run_main(capsys, folder)
    assert (code, out) == (1, "")
    assert err.startswith(f"sparams: error: {folder / 'tx_00.s2p'}: missing frequency 3.35 GHz")


def test_grid_matches_within_one_hertz(tmp_path):
    text = touchstone(BAND + 0.4, np.array([ideal("tx", i, 0) for i in range(11)]))
    (tmp_path / "a.s2p").write_text(text)
    assert sparams.read_s2p(tmp_path / "a.s2p", BAND).shape == (11, 2, 2)
    text = touchstone(BAND + 1.5, np.array([ideal("tx", i, 0) for i in range(11)]))
    (tmp_path / "b.s2p").write_text(text)
    with pytest.raises(sparams.SparamsError, match="missing frequency 3.3 GHz"):
        sparams.read_s2p(tmp_path / "b.s2p", BAND)


# ------------------------------------------------------------------------------
# 4. Figures on synthetic state sets
# ------------------------------------------------------------------------------

def test_reader_keeps_every_entry(tmp_path):
    """S11, S21, S12 and S22 all differ; each comes back in its place."""
    s = np.array([[[0.1 + 0.2j, 0.3 - 0.1j], [0.5 + 0.4j, -0.2 + 0.05j]]] * 11)
    (tmp_path / "a.s2p").write_text(touchstone(BAND, s))
    assert np.allclose(sparams.read_s2p(tmp_path / "a.s2p", BAND), s, rtol=0, atol=1e-9)


def test_relative_attenuation_and_phase_signs():
    """State 1 loses 0.5 dB more and leads state 0 by 10 degrees."""
    s = np.zeros((2, 1, 2, 2), dtype=complex)
    s[0, 0, 1, 0] = pad(2.0, -30)
    s[1, 0, 1, 0] = pad(2.5, -20)
    atten, phase = sparams.relative(s)
    assert atten[:, 0] == pytest.approx([0.0, 0.5], abs=1e-12)
    assert phase[:, 0] == pytest.approx([0.0, 10.0], abs=1e-12)
    assert sparams.wrap_deg([180.0, -180.0, 190.0, -190.0, 540.0]) == \
        pytest.approx([180.0, 180.0, -170.0, 170.0, 180.0])


def weighted(worst_mode, worst_i):
    """Weight 1 at the worst point, less at the other mode and the other band edge."""
    other_mode = "rx" if worst_mode == "tx" else "tx"
    other_i = 10 if worst_i == 0 else 0
    table = {(worst_mode, worst_i): 1.0, (other_mode, worst_i): 0.75,
             (worst_mode, other_i): 0.6, (other_mode, other_i): 0.5}
    return lambda mode, i: table.get((mode, i), 0.25)


# Worst point per case: mode, frequency index, the port with the worst
# reflection (0 for S11, 1 for S22) and its state, and the state after the
# smallest step.
CASE_FIRST = ("tx", 0, 0, 0, 1)
CASE_LAST = ("rx", 10, 1, 31, 31)


def synthetic(case):
    """A state set whose every figure is worst at the case's point.

    At weight w: reference loss 2 + w dB; 0.2 w dB less loss in the state after
    the smallest step and 0.1 w dB less in state 16; states 1 to 8 shifted by
    4 w degrees, across +-180 at the worst point; reflection 0.1 + 0.2 w at the
    worst port and state, 0.08 + 0.17 w at the other port in the other end
    state, 0.1 and 0.08 elsewhere. S12 carries the ideal steps, 3 dB lower,
    at 40 degrees.
    """
    mode_w, i_w, port_w, state_w, after_w = case
    weight = weighted(mode_w, i_w)
    sign = 1 if case == CASE_FIRST else -1

    def sparam(mode, i, k):
        w = weight(mode, i)
        error = -0.2 * w * (k == after_w) - 0.1 * w * (k == 16)
        phase0 = 178 * sign if (mode, i) == (mode_w, i_w) else -30 - 10 * i
        phase = phase0 + sign * 4 * w * (1 <= k <= 8)
        reflect = [0.1, 0.08] if port_w == 0 else [0.08, 0.1]
        if k == state_w:
            reflect[port_w] += 0.2 * w
        if k == 31 - state_w:
            reflect[1 - port_w] += 0.17 * w
        return np.array([[reflect[0] * np.exp(0.7j), pad(2 + w + 0.5 * k + 3, 40)],
                         [pad(2 + w + 0.5 * k + error, phase), reflect[1] * np.exp(-1.1j)]])
    return sparam


EXPECTED = {
    "rms_amp_db": 0.2 * np.sqrt((1 + 0.25) / 32),  # errors of 0.2 and 0.1 dB in two states
    "rms_phase_deg": 4 * np.sqrt(8 / 32),          # 4 degrees in 8 of 32 states
    "il_db": 3.0,
    "rl_db": -20 * np.log10(0.3),
    "min_step_db": 0.5 - 0.2,
    "step_15_16_db": 0.5 - 0.1,
}


@pytest.mark.parametrize("case", [CASE_FIRST, CASE_LAST], ids=["tx_first", "rx_last"])
def test_figures(tmp_path, case):
    folder = write_set(tmp_path, BAND, synthetic(case))
    values = sparams.figures(sparams.read_set(folder, BAND))
    assert list(values) == list(EXPECTED)
    for name, value in EXPECTED.items():
        assert values[name] == pytest.approx(value, abs=1e-6), name


def test_figures_of_one_mode(tmp_path):
    """rx alone, where every weight of the tx_first case is 0.75 at most."""
    folder = write_set(tmp_path, BAND, synthetic(CASE_FIRST), modes=("rx",))
    values = sparams.figures(sparams.read_set(folder, BAND, modes=("rx",)))
    assert values["il_db"] == pytest.approx(2.75, abs=1e-6)
    assert values["min_step_db"] == pytest.approx(0.5 - 0.15, abs=1e-6)
    assert values["rms_phase_deg"] == pytest.approx(3 * np.sqrt(8 / 32), abs=1e-6)


def test_command_line_prints_the_figures(tmp_path):
    folder = write_set(tmp_path, MISMATCH, synthetic(("rx", 2, 1, 31, 31)))
    run = run_cli(folder, "--freqs", "3.3e9,3.55e9,3.8e9")
    assert (run.returncode, run.stderr) == (0, "")
    lines = run.stdout.splitlines()
    assert [x.split(" = ")[0] for x in lines] == list(EXPECTED)
    for line in lines:
        name, value = line.split(" = ")
        assert float(value) == pytest.approx(EXPECTED[name], rel=1e-5), name


@pytest.mark.parametrize("mode, i", [("tx", 0), ("rx", 10)])
def test_negative_step_in_one_state(tmp_path, mode, i):
    """State 16 alone, at one point, loses 0.7 dB less: the 15 to 16 step is -0.2 dB."""
    def sparam(m, n, k):
        s = ideal(m, n, k)
        if (m, n, k) == (mode, i, 16):
            s[1, 0] = pad(2 + 8 - 0.7, -30 - 10 * n)
        return s
    values = sparams.figures(sparams.read_set(write_set(tmp_path, BAND, sparam), BAND))
    assert values["step_15_16_db"] == pytest.approx(-0.2, abs=1e-6)
    assert values["min_step_db"] == pytest.approx(-0.2, abs=1e-6)
    assert values["rms_amp_db"] == pytest.approx(0.7 / np.sqrt(32), abs=1e-6)
    assert values["rms_phase_deg"] == pytest.approx(0.0, abs=1e-6)


def test_core_files_alone(tmp_path):
    """The core bench writes core_NN.s2p, read as one mode."""
    folder = write_set(tmp_path, BAND, ideal, modes=("core",))
    run = run_cli(folder, "--modes", "core")
    assert (run.returncode, run.stderr) == (0, "")
    values = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(values["il_db"]) == pytest.approx(2.0, abs=1e-6)
    assert float(values["rms_amp_db"]) == pytest.approx(0.0, abs=1e-6)


def test_unknown_mode_fails(tmp_path):
    folder = write_set(tmp_path, BAND, ideal, modes=("core",))
    run = run_cli(folder, "--modes", "core,spdt")
    assert run.returncode != 0
    assert "not a list of distinct modes" in run.stderr
