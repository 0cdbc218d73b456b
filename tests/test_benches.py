# ------------------------------------------------------------------------------
# test_benches.py   Tests of the transient benches' figures scripts
# ------------------------------------------------------------------------------

import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPTS = ROOT / "scripts"
sys.path.insert(0, str(SCRIPTS))


def load(name):
    spec = importlib.util.spec_from_file_location(name, SCRIPTS / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


function = load("function")
p1db = load("p1db")
iip3 = load("iip3")
settling = load("settling")
waveform = sys.modules["waveform"]

RF_HZ = 3.5e9
VDD = 1.8


def write_table(path, time, columns):
    """A waveform file as ngspice's wrdata writes it with wr_singlescale and wr_vecnames."""
    names = ["time", *columns]
    data = np.column_stack([time, *columns.values()])
    lines = [" ".join(f"{name:<17}" for name in names)]
    lines += [" ".join(f"{value: .10e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")
    return path


def run_cli(script, folder):
    return subprocess.run([sys.executable, str(SCRIPTS / f"{script}.py"), str(folder)],
                          capture_output=True, text=True, timeout=120)


def printed(stdout):
    """{name: value} of the 'name = number' lines. Any other line but a note fails."""
    values = {}
    for line in stdout.splitlines():
        if line.startswith("note: "):
            continue
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def notes(stdout):
    return [line for line in stdout.splitlines() if line.startswith("note: ")]


def emf(dbm):
    """Peak EMF of a 50 ohm source with this available power."""
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))


def pwl(time, points):
    """Pin source from (time, level) corners, as a PWL source gives it."""
    corners = np.array(points, dtype=float)
    return np.interp(time, corners[:, 0], corners[:, 1])


def pin(time, edges, start=0.0):
    """0 to VDD pin source toggling at each edge, with 100 ps ramps."""
    level, points = start, [(0.0, start)]
    for edge in edges:
        points += [(edge, level), (edge + 1e-10, VDD - level)]
        level = VDD - level
    return pwl(time, points)


# ------------------------------------------------------------------------------
# function.py
# ------------------------------------------------------------------------------

FUNCTION_STATES = [("rx", 0), ("rx", 1), ("rx", 2), ("rx", 4), ("rx", 8), ("rx", 16),
                   ("rx", 31), ("tx", 0), ("tx", 31)]
STEP_ERRORS = [0.10, -0.20, 0.05, 0.30, -0.10, 0.20, 0.15, -0.25]
REFERENCE_GAIN = 0.7


def function_table(states=FUNCTION_STATES, errors=STEP_ERRORS, stop=180e-9, glitch=3.0):
    """Pins stepping every 20 ns through the states, and a tone whose amplitude is
    0.5 dB a state plus the given errors. For 10 ns after each edge the output
    is multiplied by glitch, which the 15 ns settling wait must skip."""
    time = np.arange(0, stop, 1 / (64 * RF_HZ))
    source = 0.2 * np.sin(2 * np.pi * RF_HZ * time)
    window = np.minimum((time // 20e-9).astype(int), len(states) - 1)
    gains = [REFERENCE_GAIN] + [REFERENCE_GAIN * 10 ** (-(0.5 * state + error) / 20)
                                for (_, state), error in zip(states[1:], errors)]
    gain = np.array(gains)[window]
    settled = (time - 20e-9 * window) >= 10e-9
    gain = np.where(settled | (window == 0), gain, gain * glitch)
    carrier = 0.5 * source * gain
    tx_mode = np.array([mode == "tx" for mode, _ in states])[window]

    columns = {"v(rf_src)": source,
               "v(rx)": np.where(tx_mode, 1e-3 * carrier, carrier),
               "v(tx)": np.where(tx_mode, carrier, 1e-3 * carrier)}
    for bit in range(5):
        levels = [(20e-9 * k, VDD * ((state >> bit) & 1)) for k, (_, state) in enumerate(states)]
        columns[f"v(d{bit}_src)"] = steps(time, levels)
    columns["v(txen_src)"] = steps(time, [(20e-9 * k, VDD * (mode == "tx"))
                                          for k, (mode, _) in enumerate(states)])
    return time, columns


def steps(time, levels):
    """Pin source holding each (start, level), with a 100 ps ramp between levels."""
    points = [(0.0, levels[0][1])]
    for (start, level), (_, before) in zip(levels[1:], levels[:-1]):
        points += [(start, before), (start + 1e-10, level)]
    return pwl(time, points)


def test_function_known_steps(tmp_path):
    time, columns = function_table()
    table = waveform.read_table(write_table(tmp_path / "function.txt", time, columns),
                                function.COLUMNS)
    values = function.figures(table)
    for (mode, state), error in zip(FUNCTION_STATES[1:], STEP_ERRORS):
        assert values[f"att_{mode}_{state}"] == pytest.approx(0.5 * state + error, abs=0.005)
    expected = math.sqrt(sum(error ** 2 for error in STEP_ERRORS) / len(STEP_ERRORS))
    assert values["rms_amp_db"] == pytest.approx(expected, abs=0.003)
    assert values["il_rx_db"] == pytest.approx(-20 * math.log10(REFERENCE_GAIN), abs=0.005)


def test_function_command_line(tmp_path):
    time, columns = function_table(errors=[0.0] * 8)
    write_table(tmp_path / "function.txt", time, columns)
    done = run_cli("function", tmp_path)
    assert done.returncode == 0, done.stderr
    values = printed(done.stdout)
    assert values["rms_amp_db"] == pytest.approx(0.0, abs=0.003)
    assert values["att_rx_16"] == pytest.approx(8.0, abs=0.005)
    assert values["att_tx_31"] == pytest.approx(15.5, abs=0.005)


def test_function_wrong_sequence(tmp_path):
    states = list(FUNCTION_STATES)
    states[4], states[5] = states[5], states[4]
    time, columns = function_table(states=states)
    table = waveform.read_table(write_table(tmp_path / "function.txt", time, columns),
                                function.COLUMNS)
    with pytest.raises(function.BenchError, match="the pins visit"):
        function.figures(table)


def test_function_run_cut_short(tmp_path):
    time, columns = function_table(stop=172e-9)
    table = waveform.read_table(write_table(tmp_path / "function.txt", time, columns),
                                function.COLUMNS)
    with pytest.raises(function.BenchError, match="window ends"):
        function.figures(table)


# ------------------------------------------------------------------------------
# Faulty files, every script
# ------------------------------------------------------------------------------

SCRIPT_FILES = {"function": "function.txt", "p1db": "p1db.txt",
                "iip3": "iip3.txt", "settling": "settling.txt"}


@pytest.mark.parametrize("script", SCRIPT_FILES)
def test_missing_file(tmp_path, script):
    done = run_cli(script, tmp_path)
    assert done.returncode != 0
    assert "missing file" in done.stderr
    assert done.stdout == ""


@pytest.mark.parametrize("script", SCRIPT_FILES)
def test_empty_file(tmp_path, script):
    (tmp_path / SCRIPT_FILES[script]).write_text("")
    done = run_cli(script, tmp_path)
    assert done.returncode != 0
    assert "empty file" in done.stderr


def small_dump(tmp_path, script, names, edit=None):
    """Five rows of made-up data under the given column names, one row edited."""
    rows = [" ".join(f"{k * 1e-12 + n: .10e}" for n in range(len(names))) for k in range(5)]
    if edit:
        row, change = edit
        rows[row] = change(rows[row])
    (tmp_path / SCRIPT_FILES[script]).write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")


@pytest.mark.parametrize("script", SCRIPT_FILES)
def test_garbled_value(tmp_path, script):
    small_dump(tmp_path, script, ["time", *globals()[script].COLUMNS], (2, lambda row: row.replace("e", "x", 1)))
    done = run_cli(script, tmp_path)
    assert done.returncode != 0
    assert "line 4" in done.stderr and "not a number" in done.stderr


@pytest.mark.parametrize("script", SCRIPT_FILES)
def test_short_row(tmp_path, script):
    small_dump(tmp_path, script, ["time", *globals()[script].COLUMNS], (3, lambda row: row.rsplit(" ", 1)[0]))
    done = run_cli(script, tmp_path)
    assert done.returncode != 0
    assert "line 5" in done.stderr


@pytest.mark.parametrize("script", SCRIPT_FILES)
def test_missing_column(tmp_path, script):
    small_dump(tmp_path, script, ["time", *globals()[script].COLUMNS[:-1]])
    done = run_cli(script, tmp_path)
    assert done.returncode != 0
    assert f"no column {globals()[script].COLUMNS[-1]}" in done.stderr


@pytest.mark.parametrize("script", SCRIPT_FILES)
def test_not_finite(tmp_path, script):
    module = globals()[script]
    names = ["time", *module.COLUMNS]
    rows = [" ".join(f"{k * 1e-12 + n: .10e}" for n in range(len(names))) for k in range(5)]
    rows[1] = rows[1].rsplit(" ", 1)[0] + " nan"
    (tmp_path / SCRIPT_FILES[script]).write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")
    done = run_cli(script, tmp_path)
    assert done.returncode != 0
    assert "not finite" in done.stderr


def test_repeated_time_stamps_are_merged(tmp_path):
    time = np.array([0.0, 1e-12, 1e-12, 2e-12])
    columns = {name: np.array([0.0, 1.0, 2.0, 3.0]) for name in function.COLUMNS}
    table = waveform.read_table(write_table(tmp_path / "function.txt", time, columns),
                                function.COLUMNS)
    assert list(table["time"]) == [0.0, 1e-12, 2e-12]
    assert list(table["v(rx)"]) == [0.0, 2.0, 3.0]


# ------------------------------------------------------------------------------
# p1db.py
# ------------------------------------------------------------------------------

def compressed_gain(power, knee, slope, gain_db):
    """Gain in dB: flat up to knee, then falling slope dB per dB of input."""
    return gain_db - slope * max(0.0, power - knee)


def p1db_table(rfc_tx=(4.0, 0.3, -2.8), rx_rfc=(6.0, 0.45, -3.1), step_db=1.0, stop=None):
    """Stepped tones in both directions with piecewise-linear compression.

    The knee lies on a level, so the interpolation between levels is exact
    and the 1 dB point is knee + 1 / slope.
    """
    level_s = p1db.LEVEL_CYCLES / RF_HZ
    if stop is None:
        stop = (2 * p1db.LEVELS * p1db.LEVEL_CYCLES + p1db.GAP_CYCLES) / RF_HZ
    time = np.arange(0, stop + 1e-15, 1 / (64 * RF_HZ))
    phase = np.sin(2 * np.pi * RF_HZ * time)
    columns = {name: np.zeros_like(time) for name in p1db.COLUMNS}
    for direction, shape in (("rfc_tx", rfc_tx), ("rx_rfc", rx_rfc)):
        emf_column, out_column, first = p1db.DIRECTIONS[direction]
        start = first / RF_HZ
        for level in range(p1db.LEVELS):
            power = p1db.START_DBM + step_db * level
            inside = (time >= start + level * level_s) & (time < start + (level + 1) * level_s)
            gain = 10 ** (compressed_gain(power, *shape) / 20)
            columns[emf_column][inside] = emf(power) * phase[inside]
            columns[out_column][inside] = 0.5 * gain * emf(power) * phase[inside]
    return time, columns


TOP_DBM = 17.0


def test_p1db_known_points(tmp_path):
    time, columns = p1db_table()
    table = waveform.read_table(write_table(tmp_path / "p1db.txt", time, columns), p1db.COLUMNS)
    values = p1db.figures(table)
    assert values["p1db_rfc_tx_dbm"] == pytest.approx(4.0 + 1 / 0.3, abs=0.02)
    assert values["p1db_rx_rfc_dbm"] == pytest.approx(6.0 + 1 / 0.45, abs=0.02)
    assert values["p1db_dbm"] == pytest.approx(4.0 + 1 / 0.3, abs=0.02)
    assert values["p1db_bound"] == 0
    assert values["gain_rfc_tx_db"] == pytest.approx(-2.8, abs=0.01)
    assert values["gain_rx_rfc_db"] == pytest.approx(-3.1, abs=0.01)
    assert values["compression_rfc_tx_db"] == pytest.approx(0.3 * (TOP_DBM - 4.0), abs=0.01)
    assert values["compression_rx_rfc_db"] == pytest.approx(0.45 * (TOP_DBM - 6.0), abs=0.01)
    assert values["compression_db"] == pytest.approx(0.45 * (TOP_DBM - 6.0), abs=0.01)


def test_p1db_lower_direction_other_order(tmp_path):
    time, columns = p1db_table(rfc_tx=(6.0, 0.45, -2.8), rx_rfc=(4.0, 0.3, -3.1))
    write_table(tmp_path / "p1db.txt", time, columns)
    done = run_cli("p1db", tmp_path)
    assert done.returncode == 0, done.stderr
    values = printed(done.stdout)
    assert values["p1db_rfc_tx_dbm"] == pytest.approx(6.0 + 1 / 0.45, abs=0.02)
    assert values["p1db_rx_rfc_dbm"] == pytest.approx(4.0 + 1 / 0.3, abs=0.02)
    assert values["p1db_dbm"] == pytest.approx(4.0 + 1 / 0.3, abs=0.02)
    assert values["p1db_bound"] == 0
    assert notes(done.stdout) == []


def test_p1db_compresses_first_direction_only(tmp_path):
    time, columns = p1db_table(rx_rfc=(10.0, 0.05, -3.1))
    write_table(tmp_path / "p1db.txt", time, columns)
    done = run_cli("p1db", tmp_path)
    assert done.returncode == 0, done.stderr
    values = printed(done.stdout)
    assert values["p1db_rfc_tx_dbm"] == pytest.approx(4.0 + 1 / 0.3, abs=0.02)
    assert "p1db_rx_rfc_dbm" not in values
    assert values["p1db_dbm"] == pytest.approx(4.0 + 1 / 0.3, abs=0.02)
    assert values["p1db_bound"] == 0
    assert values["compression_rx_rfc_db"] == pytest.approx(0.05 * (TOP_DBM - 10.0), abs=0.005)


def test_p1db_compresses_second_direction_only(tmp_path):
    time, columns = p1db_table(rfc_tx=(10.0, 0.05, -2.8), rx_rfc=(6.0, 0.45, -3.1))
    write_table(tmp_path / "p1db.txt", time, columns)
    done = run_cli("p1db", tmp_path)
    assert done.returncode == 0, done.stderr
    values = printed(done.stdout)
    assert "p1db_rfc_tx_dbm" not in values
    assert values["p1db_rx_rfc_dbm"] == pytest.approx(6.0 + 1 / 0.45, abs=0.02)
    assert values["p1db_dbm"] == pytest.approx(6.0 + 1 / 0.45, abs=0.02)
    assert values["p1db_bound"] == 0
    assert values["compression_rfc_tx_db"] == pytest.approx(0.05 * (TOP_DBM - 10.0), abs=0.005)
    assert notes(done.stdout) == []


def test_p1db_never_compresses(tmp_path):
    time, columns = p1db_table(rfc_tx=(9.0, 0.04, -2.8), rx_rfc=(11.0, 0.09, -3.1))
    write_table(tmp_path / "p1db.txt", time, columns)
    done = run_cli("p1db", tmp_path)
    assert done.returncode == 0, done.stderr
    values = printed(done.stdout)
    assert "p1db_rfc_tx_dbm" not in values and "p1db_rx_rfc_dbm" not in values
    assert values["p1db_dbm"] == pytest.approx(TOP_DBM, abs=0.01)
    assert values["p1db_bound"] == 1
    assert values["compression_rfc_tx_db"] == pytest.approx(0.04 * (TOP_DBM - 9.0), abs=0.005)
    assert values["compression_rx_rfc_db"] == pytest.approx(0.09 * (TOP_DBM - 11.0), abs=0.005)
    assert values["compression_db"] == pytest.approx(0.09 * (TOP_DBM - 11.0), abs=0.005)
    assert values["gain_rfc_tx_db"] == pytest.approx(-2.8, abs=0.01)
    assert values["gain_rx_rfc_db"] == pytest.approx(-3.1, abs=0.01)
    assert len(notes(done.stdout)) == 1 and "lower bound" in notes(done.stdout)[0]


def test_p1db_run_cut_short(tmp_path):
    """A run that stops in the second sweep, as ngspice does on a time step too small."""
    stop = (1.5 * p1db.LEVELS * p1db.LEVEL_CYCLES + p1db.GAP_CYCLES) / RF_HZ
    time, columns = p1db_table(rfc_tx=(9.0, 0.04, -2.8), rx_rfc=(11.0, 0.09, -3.1), stop=stop)
    write_table(tmp_path / "p1db.txt", time, columns)
    done = run_cli("p1db", tmp_path)
    assert done.returncode != 0
    assert "outside the run" in done.stderr
    assert done.stdout == ""


def test_p1db_schedule_mismatch(tmp_path):
    time, columns = p1db_table(step_db=2.0)
    table = waveform.read_table(write_table(tmp_path / "p1db.txt", time, columns), p1db.COLUMNS)
    with pytest.raises(p1db.BenchError, match="schedule"):
        p1db.figures(table)


# ------------------------------------------------------------------------------
# iip3.py
# ------------------------------------------------------------------------------

F1, F2 = iip3.TONE1_HZ, iip3.TONE2_HZ
LOW, HIGH = 2 * F1 - F2, 2 * F2 - F1


def iip3_time(stop=100e-9):
    return np.arange(0, stop + 1e-15, 1 / iip3.SAMPLE_HZ)


def test_iip3_cubic(tmp_path):
    """y = a1 x + a3 x^3 at the input x = EMF / 2, tones of 0 dBm available."""
    target_dbm = 20.0
    a1 = 0.7
    x_ip3 = emf(target_dbm) / 2
    a3 = -4 / 3 * a1 / x_ip3 ** 2
    time = iip3_time()
    source = emf(0.0) * (np.cos(2 * np.pi * F1 * time) + np.cos(2 * np.pi * F2 * time))
    x = source / 2
    out = a1 * x + a3 * x ** 3
    table = waveform.read_table(write_table(tmp_path / "iip3.txt", time,
                                        {"v(rfc_src)": source, "v(tx)": out}), iip3.COLUMNS)
    values = iip3.figures(table)

    amplitude = emf(0.0) / 2
    fundamental = a1 * amplitude + 9 / 4 * a3 * amplitude ** 3
    product = 3 / 4 * a3 * amplitude ** 3
    exact = 0.0 + 10 * math.log10(abs(fundamental / product))
    assert values["iip3_low_dbm"] == pytest.approx(exact, abs=0.01)
    assert values["iip3_high_dbm"] == pytest.approx(exact, abs=0.01)
    assert values["iip3_dbm"] == pytest.approx(target_dbm, abs=0.2)


def tones_table(low_dbc, high_dbc, noise=0.0, stop=100e-9):
    """Two 0 dBm tones, and output products at the given levels below the tones."""
    time = iip3_time(stop)
    source = emf(0.0) * (np.sin(2 * np.pi * F1 * time) + np.sin(2 * np.pi * F2 * time))
    tone = 0.3
    out = tone * (np.sin(2 * np.pi * F1 * time) + np.sin(2 * np.pi * F2 * time))
    out += tone * 10 ** (-low_dbc / 20) * np.sin(2 * np.pi * LOW * time + 0.3)
    out += tone * 10 ** (-high_dbc / 20) * np.sin(2 * np.pi * HIGH * time + 1.1)
    out += noise * np.random.default_rng(1).standard_normal(len(time))
    return time, {"v(rfc_src)": source, "v(tx)": out}


@pytest.mark.parametrize("low_dbc, high_dbc", [(40.0, 60.0), (60.0, 40.0)])
def test_iip3_lower_side(tmp_path, low_dbc, high_dbc):
    time, columns = tones_table(low_dbc, high_dbc)
    write_table(tmp_path / "iip3.txt", time, columns)
    done = run_cli("iip3", tmp_path)
    assert done.returncode == 0, done.stderr
    values = printed(done.stdout)
    assert values["iip3_low_dbm"] == pytest.approx(low_dbc / 2, abs=0.01)
    assert values["iip3_high_dbm"] == pytest.approx(high_dbc / 2, abs=0.01)
    assert values["iip3_dbm"] == pytest.approx(20.0, abs=0.01)


def test_iip3_products_in_the_floor(tmp_path):
    time, columns = tones_table(140.0, 140.0, noise=1e-4)
    table = waveform.read_table(write_table(tmp_path / "iip3.txt", time, columns), iip3.COLUMNS)
    with pytest.raises(iip3.BenchError, match="numerical floor"):
        iip3.figures(table)


def test_iip3_run_too_short(tmp_path):
    time, columns = tones_table(40.0, 40.0, stop=90e-9)
    table = waveform.read_table(write_table(tmp_path / "iip3.txt", time, columns), iip3.COLUMNS)
    with pytest.raises(iip3.BenchError, match="outside the run"):
        iip3.figures(table)


# ------------------------------------------------------------------------------
# settling.py
# ------------------------------------------------------------------------------

EDGE_S, SETTLING_STOP_S = 8e-9, 48e-9
DELAY_S = 0.3e-9
RAMP_S = 0.5e-9
HOLD_S = 0.6e-9
PIN_MIDPOINT_S = 0.05e-9
SETTLING_HZ = settling.RF_HZ


def state_db(state):
    """Made-up RX gain of a state relative to state 0, exactly 0.5 dB a step."""
    return -0.5 * state


def excursion(time, edge, start_db, overshoot_db, tau):
    """Gain in dB relative to its final value after a state edge.

    DELAY_S after the pin's 50 % point the gain ramps in RAMP_S to its peak,
    holds it for HOLD_S, longer than the one-cycle envelope window, and then
    decays exponentially. A rising gain peaks overshoot_db above its final
    value, a falling one overshoot_db above its starting value.
    """
    peak = overshoot_db if start_db < 0 else start_db + overshoot_db
    since = time - edge - PIN_MIDPOINT_S - DELAY_S
    ramp = start_db + (peak - start_db) * np.clip(since / RAMP_S, 0.0, 1.0)
    decay = peak * np.exp(-np.maximum(since - RAMP_S - HOLD_S, 0.0) / tau)
    return np.where(since < RAMP_S + HOLD_S, ramp, decay)


def expected_settle(start_db, overshoot_db, tau):
    """Time from the pin's 50 % point until the gain enters the 0.1 dB band for good."""
    peak = overshoot_db if start_db < 0 else start_db + overshoot_db
    return DELAY_S + RAMP_S + HOLD_S + tau * math.log(abs(peak) / 0.1)


def settling_table(change=(15, 16), shape=(0.6, 1.5e-9), stop=SETTLING_STOP_S, gain_db=state_db):
    """One change of state at EDGE_S, as one short deck of the settling bench writes it."""
    before, after = change
    time = np.arange(0, stop, 1 / (64 * SETTLING_HZ))
    level_db = np.full_like(time, gain_db(before))
    after_edge = time >= EDGE_S
    start_db = gain_db(before) - gain_db(after)
    level_db[after_edge] = gain_db(after) + excursion(time[after_edge], EDGE_S, start_db, *shape)
    amplitude = 0.07 * 10 ** (level_db / 20)
    columns = {"v(rx)": amplitude * np.sin(2 * np.pi * SETTLING_HZ * time)}
    for bit in range(5):
        levels = [(0.0, VDD * ((before >> bit) & 1)), (EDGE_S, VDD * ((after >> bit) & 1))]
        columns[f"v(d{bit}_src)"] = steps(time, levels)
    return time, columns


def settling_figures(tmp_path, change, **table):
    time, columns = settling_table(change, **table)
    path = write_table(tmp_path / "settling.txt", time, columns)
    return settling.figures(waveform.read_table(path, settling.COLUMNS), change)


@pytest.mark.parametrize("change, shape", [((15, 16), (0.6, 1.5e-9)), ((16, 15), (0.3, 3.0e-9)),
                                           ((0, 31), (0.0, 2.0e-9)), ((31, 0), (0.2, 1.0e-9))])
def test_settling_known_envelope(tmp_path, change, shape):
    values = settling_figures(tmp_path, change, shape=shape)
    before, after = change
    start_db = state_db(before) - state_db(after)
    assert values[f"settle_{before}_{after}_ns"] == pytest.approx(
        1e9 * expected_settle(start_db, *shape), abs=0.05)
    assert values[f"overshoot_{before}_{after}_db"] == pytest.approx(shape[0], abs=0.005)
    assert len(values) == 2


def test_settling_command_line(tmp_path):
    time, columns = settling_table((7, 8), (0.4, 2.5e-9))
    write_table(tmp_path / "settling.txt", time, columns)
    done = subprocess.run([sys.executable, str(SCRIPTS / "settling.py"), str(tmp_path), "--change", "7,8"],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    values = printed(done.stdout)
    assert values["overshoot_7_8_db"] == pytest.approx(0.4, abs=0.005)
    assert values["settle_7_8_ns"] == pytest.approx(1e9 * expected_settle(0.5, 0.4, 2.5e-9), abs=0.05)


def test_settling_worst_both_orders():
    first = {"settle_0_31_ns": 12.0, "overshoot_0_31_db": 0.1,
             "settle_16_15_ns": 9.0, "overshoot_16_15_db": 0.45}
    last = {"settle_0_31_ns": 7.0, "overshoot_0_31_db": 0.3,
            "settle_16_15_ns": 14.0, "overshoot_16_15_db": 0.05}
    assert settling.worst(first) == {"settle_ns": 12.0, "overshoot_db": 0.45}
    assert settling.worst(last) == {"settle_ns": 14.0, "overshoot_db": 0.3}


def test_settling_worst_needs_pairs():
    with pytest.raises(settling.BenchError, match="no complete set"):
        settling.worst({"settle_0_31_ns": 12.0})


def test_settling_not_settled(tmp_path):
    with pytest.raises(settling.BenchError, match="not settled"):
        settling_figures(tmp_path, (4, 3), shape=(2.0, 5e-9), stop=20e-9)


def test_settling_stuck_pin(tmp_path):
    """d2 never leaves 0, so the pins go from 3 to 0 in place of 3 to 4."""
    time, columns = settling_table((3, 4))
    columns["v(d2_src)"] = np.zeros_like(time)
    path = write_table(tmp_path / "settling.txt", time, columns)
    with pytest.raises(settling.BenchError, match="visit the states 3, 0; expected 3, 4"):
        settling.figures(waveform.read_table(path, settling.COLUMNS), (3, 4))


def test_settling_pins_never_change(tmp_path):
    time, columns = settling_table((1, 2))
    for bit in range(5):
        columns[f"v(d{bit}_src)"] = np.full_like(time, VDD if bit == 0 else 0.0)
    path = write_table(tmp_path / "settling.txt", time, columns)
    with pytest.raises(settling.BenchError, match="never change"):
        settling.figures(waveform.read_table(path, settling.COLUMNS), (1, 2))


def test_settling_step_of_wrong_sign(tmp_path):
    """States 15 and 16 with their gains swapped, as a bit wired backwards gives."""
    with pytest.raises(settling.BenchError, match="expected about"):
        settling_figures(tmp_path, (15, 16), gain_db=lambda state: {15: -8.0, 16: -7.5}[state])


def test_settling_run_cut_short(tmp_path):
    time, columns = settling_table((2, 1), stop=12e-9)
    write_table(tmp_path / "settling.txt", time, columns)
    done = run_cli("settling", tmp_path)
    assert done.returncode != 0
    assert "not settled" in done.stderr or "too little run" in done.stderr
    assert done.stdout == ""


def test_settling_missing_pin(tmp_path):
    time, columns = settling_table()
    del columns["v(d3_src)"]
    write_table(tmp_path / "settling.txt", time, columns)
    done = run_cli("settling", tmp_path)
    assert done.returncode != 0
    assert "no column v(d3_src)" in done.stderr
    assert done.stdout == ""


def test_settling_bad_change_argument(tmp_path):
    time, columns = settling_table()
    write_table(tmp_path / "settling.txt", time, columns)
    done = subprocess.run([sys.executable, str(SCRIPTS / "settling.py"), str(tmp_path), "--change", "15"],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert "not two state numbers" in done.stderr


# ------------------------------------------------------------------------------
# settling_bench.py
# ------------------------------------------------------------------------------

def test_settling_bench_deck(tmp_path, monkeypatch):
    bench = load("settling_bench")

    # A project tree of the deck's sources, with the include that make netlist writes
    root = tmp_path / "project"
    (root / "benches").mkdir(parents=True)
    (root / "benches" / "settling.inc").write_text((ROOT / "benches" / "settling.inc").read_text())
    (root / "spice").mkdir()
    for source in (ROOT / "spice").glob("*.spice"):
        (root / "spice" / source.name).write_text(source.read_text())
    (root / "build").mkdir()
    (root / "build" / "diode_series.inc").write_text("* diode series resistance\n")
    monkeypatch.setattr(bench, "ROOT", root)

    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt atten_core rfc com d0 d1 d2 d3 d4 vdd vss\n.ends\n")
    deck = bench.write_deck(tmp_path / "change_7_8", (7, 8), "header.spice", str(netlist),
                            bench.defined_cells(netlist))
    text = deck.read_text()
    assert text.splitlines()[0] == "Minstep settling from state 7 to 8"
    assert ".param from_state = 7" in text and ".param to_state   = 8" in text
    # The hand-written levels are inlined, less the cell that the netlist supplies
    assert ".subckt minstep " in text and ".subckt atten_core " not in text
    assert "wrdata settling.txt" in text
    assert "* diode series resistance" in text
    assert (deck.parent / ".spiceinit").read_text() == bench.SPICEINIT


def test_settling_bench_set():
    bench = load("settling_bench")
    assert len(set(bench.CHANGES)) == 10
    for before, after in ((0, 31), (1, 2), (3, 4), (7, 8), (15, 16)):
        assert (before, after) in bench.CHANGES and (after, before) in bench.CHANGES


def test_settling_bench_outside_signoff(tmp_path, monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    done = subprocess.run([sys.executable, str(SCRIPTS / "settling_bench.py")],
                          capture_output=True, text=True, timeout=120, cwd=tmp_path)
    assert done.returncode != 0
    assert "SIGNOFF_DIR is not set" in done.stderr
