# ------------------------------------------------------------------------------
# test_tr.py   Tests of the T/R switching figures
# ------------------------------------------------------------------------------

import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPTS = ROOT / "scripts"
sys.path.insert(0, str(SCRIPTS))

spec = importlib.util.spec_from_file_location("tr", SCRIPTS / "tr.py")
tr = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tr)
BenchError = sys.modules["waveform"].BenchError

RF_HZ = 3.55e9
VDD = 1.8
EMF = 0.2
STEP_S = 10e-12
STOP_S = 150e-9
TO_RX, TO_TX, BACK_TO_RX = 10e-9, 70e-9, 110e-9
TAU_S = 4e-9


# ------------------------------------------------------------------------------
# Synthetic run
# ------------------------------------------------------------------------------

def ramp(time, points):
    return np.interp(time, [t for t, _ in points], [v for _, v in points])


def tone(time, amplitude):
    return amplitude * np.sin(2 * np.pi * RF_HZ * time)


def level(gain_db):
    """Port amplitude that gives this gain from the EMF source."""
    return EMF / 2 * 10 ** (gain_db / 20)


def arm_gates(time, first_on, delay):
    """Gate wave of an arm that starts on (first_on) and follows the tx_en edges."""
    moments = [(time[0], first_on), (TO_RX, not first_on), (TO_TX, first_on), (BACK_TO_RX, not first_on)]
    wave = np.full_like(time, VDD if first_on else 0.0)
    for (start, on), stop in zip(moments[1:], [TO_TX, BACK_TO_RX, STOP_S + 1]):
        span = (time >= start) & (time < stop)
        initial = VDD if not on else 0.0
        if on:
            rising = span & (time >= start + delay)
            wave[span & ~rising] = initial
            wave[rising] = VDD * (1 - np.exp(-(time[rising] - start - delay) / TAU_S))
        else:
            wave[span] = VDD * np.exp(-(time[span] - start) / TAU_S)
    return wave


def synthetic(leak_rise_db=-30.0, leak_fall_db=-30.0, settle_rx_s=7e-9, settle_tx_s=12e-9,
              delay_s=5e-9, shunt_on_tx_control=False, edges=None, tx_window=None):
    """Columns of a tr run with known figures.

    Before the edge at TO_RX the run is in TX mode with the tone at RX; the
    RFC path steps to its final gain settle_rx_s after the edge. The TX tone
    then comes on, and after TO_TX the RFC path settles in settle_tx_s. The
    TX-to-RX gain is -41 dB in RX mode and -38 dB in TX mode, with a burst of
    1 ns at leak_rise_db and leak_fall_db just after the two TX-tone edges.
    """
    time = np.arange(0, STOP_S + STEP_S / 2, STEP_S)
    if edges is None:
        edges = [(0, VDD), (TO_RX, VDD), (TO_RX + 0.1e-9, 0), (TO_TX, 0), (TO_TX + 0.1e-9, VDD),
                 (BACK_TO_RX, VDD), (BACK_TO_RX + 0.1e-9, 0), (STOP_S, 0)]
    txen = ramp(time, edges)
    rx_window = ramp(time, [(0, 1), (50e-9, 1), (51e-9, 0), (STOP_S, 0)])
    tx_window = ramp(time, tx_window or [(0, 0), (51e-9, 0), (52e-9, 1), (STOP_S, 1)])

    rfc = np.full_like(time, level(-45))
    rfc[time > TO_RX] = level(-3.6) * 0.9
    rfc[time > TO_RX + settle_rx_s] = level(-3.6)
    rfc[(time > 51e-9) & (time <= TO_TX)] = level(-41)
    rfc[time > TO_TX] = level(-3.5) * 0.95
    rfc[time > TO_TX + settle_tx_s] = level(-3.5)
    rfc[time > BACK_TO_RX + 1e-9] = level(-41)
    rfc_wave = tone(time, rfc * np.maximum(rx_window, tx_window))

    rx = np.full_like(time, level(-41))
    rx[(time > TO_TX) & (time <= BACK_TO_RX)] = level(-38)
    rx[(time > TO_TX + 1e-9) & (time < TO_TX + 2e-9)] = level(leak_rise_db)
    rx[(time > BACK_TO_RX + 1e-9) & (time < BACK_TO_RX + 2e-9)] = level(leak_fall_db)
    rx_wave = tone(time, rx * tx_window) + tone(time, level(-1) * rx_window)

    tx_series = arm_gates(time, True, delay_s)
    rx_series = arm_gates(time, False, delay_s)
    tx_shunt = arm_gates(time, False, 0.0)
    rx_shunt = arm_gates(time, True, 0.0)
    if shunt_on_tx_control:
        tx_shunt = tx_series
    zero = np.zeros_like(time)
    return {
        "time": time, "v(rfc)": rfc_wave, "v(rx)": rx_wave, "v(tx)": zero,
        "v(tx_src)": tone(time, EMF * tx_window), "v(rx_src)": tone(time, EMF * rx_window),
        "v(txen_src)": txen, "com": zero,
        "tx_gate1": tx_series, "tx_gate2": tx_series, "tx_mid": zero,
        "rx_gate1": rx_series, "rx_gate2": rx_series, "rx_mid": zero,
        "tx_shunt_gate1": tx_shunt, "tx_shunt_gate2": tx_shunt, "tx_shunt_mid": zero,
        "rx_shunt_gate1": rx_shunt, "rx_shunt_gate2": rx_shunt, "rx_shunt_mid": zero,
    }


def write_table(path, table):
    """A waveform file as ngspice's wrdata writes it with wr_singlescale and wr_vecnames."""
    names = list(table)
    data = np.column_stack([table[name] for name in names])
    lines = [" ".join(f"{name:<17}" for name in names)]
    lines += [" ".join(f"{value: .10e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")
    return path


def run_cli(folder):
    return subprocess.run([sys.executable, str(SCRIPTS / "tr.py"), str(folder)],
                          capture_output=True, text=True, timeout=120)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

HALF_CYCLE_NS = 0.5e9 / RF_HZ


def test_known_run():
    values = tr.figures(synthetic())
    assert values["tr_leak_db"] == pytest.approx(-30.0, abs=0.05)
    assert values["tr_isolation_tx_db"] == pytest.approx(38.0, abs=0.05)
    assert values["tr_isolation_rx_db"] == pytest.approx(41.0, abs=0.05)
    assert values["tr_isolation_db"] == pytest.approx(38.0, abs=0.05)
    assert values["tr_settle_rx_ns"] == pytest.approx(7.0 + HALF_CYCLE_NS, abs=0.15)
    assert values["tr_settle_tx_ns"] == pytest.approx(12.0 + HALF_CYCLE_NS, abs=0.15)
    assert values["tr_settle_ns"] == values["tr_settle_tx_ns"]
    assert values["tr_both_on_ns"] == 0
    assert values["tr_shunt_order_ns"] == 0


@pytest.mark.parametrize("rise, fall", [(-15.0, -25.0), (-25.0, -15.0)])
def test_leak_takes_the_worse_edge(rise, fall):
    values = tr.figures(synthetic(leak_rise_db=rise, leak_fall_db=fall))
    assert values["tr_leak_rise_db"] == pytest.approx(rise, abs=0.05)
    assert values["tr_leak_fall_db"] == pytest.approx(fall, abs=0.05)
    assert values["tr_leak_db"] == pytest.approx(-15.0, abs=0.05)


@pytest.mark.parametrize("rx, tx", [(6e-9, 14e-9), (14e-9, 6e-9)])
def test_settle_takes_the_slower_edge(rx, tx):
    values = tr.figures(synthetic(settle_rx_s=rx, settle_tx_s=tx))
    assert values["tr_settle_rx_ns"] == pytest.approx(1e9 * rx + HALF_CYCLE_NS, abs=0.15)
    assert values["tr_settle_tx_ns"] == pytest.approx(1e9 * tx + HALF_CYCLE_NS, abs=0.15)
    assert values["tr_settle_ns"] == pytest.approx(14.0 + HALF_CYCLE_NS, abs=0.15)


def test_overlap_of_the_series_arms():
    # Both arms above 0.5 V from the on-going gate's crossing to the off-going
    # one's, on each of the three edges
    values = tr.figures(synthetic(delay_s=0.0))
    per_edge = TAU_S * (np.log(VDD / 0.5) + np.log(1 - 0.5 / VDD))
    assert values["tr_both_on_ns"] == pytest.approx(3e9 * per_edge, abs=0.05)
    assert values["tr_shunt_order_ns"] >= values["tr_both_on_ns"]


def test_shunt_on_the_series_control():
    values = tr.figures(synthetic(shunt_on_tx_control=True))
    assert values["tr_both_on_ns"] == 0
    assert values["tr_shunt_order_ns"] > 20


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_two_edges_fail():
    edges = [(0, VDD), (TO_RX, VDD), (TO_RX + 0.1e-9, 0), (TO_TX, 0), (TO_TX + 0.1e-9, VDD), (STOP_S, VDD)]
    with pytest.raises(BenchError, match="edges"):
        tr.figures(synthetic(edges=edges))


def test_tx_tone_missing_fails():
    with pytest.raises(BenchError, match="TX source"):
        tr.figures(synthetic(tx_window=[(0, 0), (STOP_S, 0)]))


def test_tx_tone_ending_early_fails():
    window = [(0, 0), (51e-9, 0), (52e-9, 1), (100e-9, 1), (101e-9, 0), (STOP_S, 0)]
    with pytest.raises(BenchError, match="outside the TX tone"):
        tr.figures(synthetic(tx_window=window))


def test_unsettled_path_fails():
    with pytest.raises(BenchError, match="settled"):
        tr.figures(synthetic(settle_tx_s=37e-9))


def test_command_line(tmp_path):
    write_table(tmp_path / "tr.txt", synthetic(leak_fall_db=-22.0))
    result = run_cli(tmp_path)
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(values["tr_leak_db"]) == pytest.approx(-22.0, abs=0.05)


def test_missing_file_fails(tmp_path):
    result = run_cli(tmp_path)
    assert result.returncode == 1
    assert "missing file" in result.stderr
    assert result.stdout == ""


def test_missing_column_fails(tmp_path):
    table = synthetic()
    del table["rx_shunt_mid"]
    write_table(tmp_path / "tr.txt", table)
    result = run_cli(tmp_path)
    assert result.returncode == 1
    assert "rx_shunt_mid" in result.stderr


def test_garbled_line_fails(tmp_path):
    path = write_table(tmp_path / "tr.txt", synthetic())
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run_cli(tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
