# ------------------------------------------------------------------------------
# test_benches.py   Tests of the transient benches' figures scripts
# ------------------------------------------------------------------------------

import math
import subprocess
import sys

import numpy as np
import pytest

from waveform_files import SCRIPTS, load, write_table

function = load("function")
p1db = load("p1db")
iip3 = load("iip3")
settling = load("settling")
waveform = sys.modules["waveform"]

RF_HZ = 3.5e9
VDD = 1.8


def run_cli(script, folder):
    # signoff leaves the deck it ran beside the dump, and p1db.py reads its level table there
    if script == "p1db" and not (folder / p1db.RUN_DECK).exists():
        (folder / p1db.RUN_DECK).write_text(p1db.DECK.read_text())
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


def function_table(states=FUNCTION_STATES, errors=STEP_ERRORS, stop=200e-9, glitch=3.0,
                   power_up=("rx", 31), period=20e-9, glitch_s=10e-9):
    """The port's outputs holding power_up for a period with the RF off, then
    stepping every period through the states, and a tone whose amplitude is
    0.5 dB a state plus the given errors. For glitch_s after each later edge
    the output is multiplied by glitch, which the reading must skip."""
    time = np.arange(0, stop, 1 / (64 * RF_HZ))
    shown = [power_up] + list(states)
    window = np.minimum((time // period).astype(int), len(shown) - 1)
    source = np.where(window > 0, 0.2 * np.sin(2 * np.pi * RF_HZ * (time - period)), 0.0)
    gains = [0.0, REFERENCE_GAIN] + [REFERENCE_GAIN * 10 ** (-(0.5 * state + error) / 20)
                                     for (_, state), error in zip(states[1:], errors)]
    gain = np.array(gains)[window]
    settled = (time - period * window) >= glitch_s
    gain = np.where(settled | (window <= 1), gain, gain * glitch)
    carrier = 0.5 * source * gain
    tx_mode = np.array([mode == "tx" for mode, _ in shown])[window]

    columns = {"v(rf_src)": source,
               "v(rx)": np.where(tx_mode, 1e-3 * carrier, carrier),
               "v(tx)": np.where(tx_mode, carrier, 1e-3 * carrier)}
    for bit in range(5):
        levels = [(period * k, VDD * ((state >> bit) & 1)) for k, (_, state) in enumerate(shown)]
        columns[f"v(xdut.att{bit})"] = steps(time, levels)
    columns["v(xdut.tx_mode)"] = steps(time, [(period * k, VDD * (mode == "tx"))
                                              for k, (mode, _) in enumerate(shown)])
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


def test_function_reads_the_end_of_a_long_state(tmp_path):
    time, columns = function_table(period=40e-9, glitch_s=30e-9, stop=401e-9)
    table = waveform.read_table(write_table(tmp_path / "function.txt", time, columns),
                                function.COLUMNS)
    values = function.figures(table)
    for (mode, state), error in zip(FUNCTION_STATES[1:], STEP_ERRORS):
        assert values[f"att_{mode}_{state}"] == pytest.approx(0.5 * state + error, abs=0.005)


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
    with pytest.raises(function.BenchError, match="the port visits"):
        function.figures(table)


def test_function_wrong_power_up_state(tmp_path):
    time, columns = function_table(power_up=("rx", 0))
    table = waveform.read_table(write_table(tmp_path / "function.txt", time, columns),
                                function.COLUMNS)
    with pytest.raises(function.BenchError, match="before the RF starts"):
        function.figures(table)


def test_function_run_cut_short(tmp_path):
    time, columns = function_table(stop=192e-9)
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


def p1db_table(rfc_tx=(4.0, 0.3, -2.8), rx_rfc=(6.0, 0.45, -3.1), schedule=None, stop=None):
    """Stepped tones in both directions, levels as the schedule gives them (the deck's by default).

    A shape is (knee, slope, small-signal gain) of piecewise-linear compression,
    or a function from input dBm to gain in dB. Where no knee lies strictly
    between the two levels around the 1 dB point, the interpolation is exact
    and the point is knee + 1 / slope.
    """
    schedule = schedule or p1db.read_schedule()
    if stop is None:
        stop = (2 * schedule.sweep_cycles + schedule.gap_cycles) / RF_HZ
    time = np.arange(0, stop + 1e-15, 1 / (64 * RF_HZ))
    phase = np.sin(2 * np.pi * RF_HZ * time)
    columns = {name: np.zeros_like(time) for name in p1db.COLUMNS}
    for direction, shape in (("rfc_tx", rfc_tx), ("rx_rfc", rx_rfc)):
        gain_db = shape if callable(shape) else (lambda power, shape=shape: compressed_gain(power, *shape))
        emf_column, out_column, order = p1db.DIRECTIONS[direction]
        end = order * (schedule.sweep_cycles + schedule.gap_cycles)
        for power, cycles in schedule.levels:
            begin, end = end, end + cycles
            inside = (time >= begin / RF_HZ) & (time < end / RF_HZ)
            gain = 10 ** (gain_db(power) / 20)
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
    schedule = p1db.read_schedule()
    stop = (1.5 * schedule.sweep_cycles + schedule.gap_cycles) / RF_HZ
    time, columns = p1db_table(rfc_tx=(9.0, 0.04, -2.8), rx_rfc=(11.0, 0.09, -3.1), stop=stop)
    write_table(tmp_path / "p1db.txt", time, columns)
    done = run_cli("p1db", tmp_path)
    assert done.returncode != 0
    assert "outside the run" in done.stderr
    assert done.stdout == ""


def test_p1db_schedule_mismatch(tmp_path):
    """A run of the uniform sweep, 28 levels of 1 dB and 46 cycles, read with the deck's table."""
    uniform = p1db.Schedule([(-10.0 + level, 46) for level in range(28)], 68)
    time, columns = p1db_table(schedule=uniform)
    table = waveform.read_table(write_table(tmp_path / "p1db.txt", time, columns), p1db.COLUMNS)
    with pytest.raises(p1db.BenchError, match="schedule"):
        p1db.figures(table)


def test_p1db_reads_the_deck_that_ran(tmp_path):
    """The uniform sweep passes when the run folder's own deck holds its table, and fails with the committed one."""
    uniform = p1db.Schedule([(-10.0 + level, 46) for level in range(28)], 68)
    time, columns = p1db_table(schedule=uniform)
    write_table(tmp_path / "p1db.txt", time, columns)
    table = [".param gap_cycles = 68"] + [f".param power{level} = {-10 + level}  cycles{level} = 46"
                                          for level in range(28)]
    (tmp_path / p1db.RUN_DECK).write_text("Minstep input P1dB, uniform sweep\n" + "\n".join(table) + "\n.end\n")
    done = run_cli("p1db", tmp_path)
    assert done.returncode == 0, done.stderr
    assert printed(done.stdout)["p1db_rfc_tx_dbm"] == pytest.approx(4.0 + 1 / 0.3, abs=0.02)
    (tmp_path / p1db.RUN_DECK).write_text(p1db.DECK.read_text())
    done = run_cli("p1db", tmp_path)
    assert done.returncode != 0 and "schedule" in done.stderr


def test_p1db_run_without_its_deck(tmp_path):
    time, columns = p1db_table()
    write_table(tmp_path / "p1db.txt", time, columns)
    done = subprocess.run([sys.executable, str(SCRIPTS / "p1db.py"), str(tmp_path)],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert "run.sp: missing file" in done.stderr
    assert done.stdout == ""


def test_p1db_deck_table():
    """The deck's sweep: reference at -10 dBm, top at +17 dBm, and a stack of sources for each level."""
    schedule = p1db.read_schedule()
    powers = [power for power, _ in schedule.levels]
    assert powers[0] == -10.0 and powers[-1] == TOP_DBM
    deck = p1db.DECK.read_text()
    for prefix in ("Vpa", "Vpb"):
        names = [line.split()[0] for line in deck.splitlines() if line.startswith(prefix)]
        assert names == [f"{prefix}{level:02d}" for level in range(len(powers) + 1)]
        for level in range(len(powers)):
            line = next(line for line in deck.splitlines() if line.startswith(f"{prefix}{level:02d} "))
            assert f"vpk(power{level})" in line and f"start{level} / frf" in line


def test_p1db_non_uniform_levels(tmp_path):
    """Steps of 13, 2.5, 3.5, 1, 0.5 and 1.75 dB, levels of 40 to 9 cycles."""
    schedule = p1db.Schedule([(-10.0, 40), (3.0, 25), (5.5, 12), (9.0, 30), (10.0, 9), (10.5, 20),
                              (12.25, 16)], 23)
    time, columns = p1db_table(rfc_tx=(5.5, 0.5, -2.8), rx_rfc=(9.0, 0.8, -3.1), schedule=schedule)
    table = waveform.read_table(write_table(tmp_path / "p1db.txt", time, columns), p1db.COLUMNS)
    values = p1db.figures(table, schedule)
    assert values["p1db_rfc_tx_dbm"] == pytest.approx(5.5 + 1 / 0.5, abs=0.02)
    assert values["p1db_rx_rfc_dbm"] == pytest.approx(9.0 + 1 / 0.8, abs=0.02)
    assert values["p1db_dbm"] == pytest.approx(5.5 + 1 / 0.5, abs=0.02)
    assert values["compression_rfc_tx_db"] == pytest.approx(0.5 * (12.25 - 5.5), abs=0.01)
    assert values["compression_rx_rfc_db"] == pytest.approx(0.8 * (12.25 - 9.0), abs=0.01)


def test_p1db_point_between_fine_levels(tmp_path):
    """Gains falling as (P - 12)^2 / 9 and (P - 12)^2 / 10 dB above +12 dBm.

    The first falls 1 dB at +15 dBm exactly. The second does so at +15.16 dBm,
    and the line through its levels at +15 and +16 dBm gives 15 + 0.1 / 0.7.
    """
    time, columns = p1db_table(rfc_tx=lambda power: -2.8 - max(0.0, power - 12.0) ** 2 / 9,
                               rx_rfc=lambda power: -3.1 - max(0.0, power - 12.0) ** 2 / 10)
    write_table(tmp_path / "p1db.txt", time, columns)
    done = run_cli("p1db", tmp_path)
    assert done.returncode == 0, done.stderr
    values = printed(done.stdout)
    assert values["p1db_rfc_tx_dbm"] == pytest.approx(15.0, abs=0.02)
    assert values["p1db_rx_rfc_dbm"] == pytest.approx(15.0 + 0.1 / 0.7, abs=0.02)
    assert values["p1db_dbm"] == pytest.approx(15.0, abs=0.02)
    assert values["compression_rx_rfc_db"] == pytest.approx(2.5, abs=0.01)


def bad_deck(tmp_path, lines):
    deck = tmp_path / "p1db.sp"
    deck.write_text("Minstep input P1dB\n" + "\n".join(lines) + "\n.end\n")
    return deck


GOOD_TABLE = [".param power0 = -10  cycles0 = 32", ".param power1 = 4  cycles1 = 32", ".param gap_cycles = 68"]


@pytest.mark.parametrize("lines, message", [
    (GOOD_TABLE[:2], "gap_cycles is given 0 times"),
    (GOOD_TABLE + [".param gap_cycles = 40"], "gap_cycles is given 2 times"),
    ([GOOD_TABLE[0], ".param power2 = 4  cycles2 = 32", GOOD_TABLE[2]], "not numbered 0 to 1"),
    ([GOOD_TABLE[0], GOOD_TABLE[0], *GOOD_TABLE[1:]], "given twice"),
    ([GOOD_TABLE[0], ".param power1 = 4  cycles2 = 32", GOOD_TABLE[2]], "shares its line"),
    ([GOOD_TABLE[0], ".param power1 = 4  cycles1 = 31.5", GOOD_TABLE[2]], "not a whole number"),
    ([GOOD_TABLE[0], ".param power1 = {4}  cycles1 = 32", GOOD_TABLE[2]], "not a number"),
    ([GOOD_TABLE[0], ".param power1 = -10  cycles1 = 32", GOOD_TABLE[2]], "does not rise"),
    ([GOOD_TABLE[0], ".param power1 = 4  cycles1 = 6", GOOD_TABLE[2]], "fewer than the 7"),
    (GOOD_TABLE[:1] + GOOD_TABLE[2:], "fewer than two levels"),
])
def test_p1db_bad_table(tmp_path, lines, message):
    with pytest.raises(p1db.BenchError, match=message):
        p1db.read_schedule(bad_deck(tmp_path, lines))


def test_p1db_missing_deck(tmp_path):
    with pytest.raises(p1db.BenchError, match="missing file"):
        p1db.read_schedule(tmp_path / "p1db.sp")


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
