# ------------------------------------------------------------------------------
# test_noise.py   Tests of the noise bench's figures script
# ------------------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "noise.py"
K = 1.380649e-23


def write_state(folder, state, s21, s22, inoise):
    folder.joinpath(f"s21_{state}.txt").write_text(
        f" frequency s21 s21\n 3.55e9 {s21.real:.12e} {s21.imag:.12e}\n")
    folder.joinpath(f"s22_{state}.txt").write_text(
        f" frequency s22 s22\n 3.55e9 {s22.real:.12e} {s22.imag:.12e}\n")
    folder.joinpath(f"noise_{state}.txt").write_text(
        f" frequency onoise_spectrum inoise_spectrum\n 3.55e9 1e-10 {inoise:.12e}\n")


def attenuator(folder, state, loss_db, temp_c, excess=1.0, s22=0j):
    """A passive path of this available loss at temp_c, its noise scaled by excess."""
    temp_k = temp_c + 273.15
    s21 = 10 ** (-loss_db / 20) * math.sqrt(1 - abs(s22) ** 2) * complex(0.6, -0.8)
    available = 10 ** (loss_db / 10)
    inoise = math.sqrt(excess * 4 * K * temp_k * 50 * (available - 1))
    write_state(folder, state, s21, s22, inoise)


def run(folder, temp="27"):
    env = {"PATH": "/usr/bin:/bin"}
    if temp is not None:
        env["SIGNOFF_TEMP"] = temp
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True,
                          text=True, timeout=60, env=env)


def values(done):
    assert done.returncode == 0, done.stderr
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in done.stdout.splitlines()}


def test_passive_path_at_its_own_temperature(tmp_path):
    attenuator(tmp_path, 0, 3.5, 95.0, s22=complex(0.1, 0.2))
    attenuator(tmp_path, 31, 19.0, 95.0)
    found = values(run(tmp_path, "95"))
    assert found["avail_loss_ref_db"] == pytest.approx(3.5, abs=1e-5)
    assert found["avail_loss_31_db"] == pytest.approx(19.0, abs=1e-5)
    assert found["nf_gap_db"] == pytest.approx(0.0, abs=1e-5)
    # Referred to 290 K, a hot passive path is noisier than its loss
    hot = 1 + (10 ** 0.35 - 1) * (95 + 273.15) / 290
    assert found["nf_ref_db"] == pytest.approx(10 * math.log10(hot), abs=1e-5)
    assert found["nf_passive_ref_db"] == pytest.approx(found["nf_ref_db"], abs=1e-5)


@pytest.mark.parametrize("first, second", [(0.8, 1.0), (1.0, 0.8)])
def test_worst_gap_either_state(tmp_path, first, second):
    attenuator(tmp_path, 0, 3.5, 27.0, excess=first)
    attenuator(tmp_path, 31, 19.0, 27.0, excess=second)
    found = values(run(tmp_path))
    gap_ref = 10 * math.log10(1 + first * (10 ** 0.35 - 1)) - 3.5
    gap_31 = 10 * math.log10(1 + second * (10 ** 1.9 - 1)) - 19.0
    assert found["nf_gap_ref_db"] == pytest.approx(gap_ref, abs=1e-5)
    assert found["nf_gap_31_db"] == pytest.approx(gap_31, abs=1e-5)
    assert found["nf_gap_db"] == pytest.approx(max(abs(gap_ref), abs(gap_31)), abs=1e-5)
    assert found["nf_gap_db"] > 0.2
    # At 290 K the passive figure is the loss itself, whatever the noise read
    cold = values(run(tmp_path, "16.85"))
    assert cold["nf_passive_31_db"] == pytest.approx(19.0, abs=1e-5)


def test_gain_is_no_passive_path(tmp_path):
    attenuator(tmp_path, 0, 3.5, 27.0)
    write_state(tmp_path, 31, complex(1.2, 0), 0j, 1e-9)
    done = run(tmp_path)
    assert done.returncode != 0 and "not those of a passive path" in done.stderr


def test_missing_file(tmp_path):
    attenuator(tmp_path, 0, 3.5, 27.0)
    done = run(tmp_path)
    assert done.returncode != 0 and "missing file" in done.stderr
    assert done.stdout == ""


def test_garbled_file(tmp_path):
    attenuator(tmp_path, 0, 3.5, 27.0)
    attenuator(tmp_path, 31, 19.0, 27.0)
    path = tmp_path / "noise_31.txt"
    path.write_text(path.read_text().replace("e-", "x-", 1))
    done = run(tmp_path)
    assert done.returncode != 0 and "not a number" in done.stderr


def test_no_temperature(tmp_path):
    attenuator(tmp_path, 0, 3.5, 27.0)
    attenuator(tmp_path, 31, 19.0, 27.0)
    done = run(tmp_path, temp=None)
    assert done.returncode != 0 and "SIGNOFF_TEMP is not set" in done.stderr
