import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import thd  # noqa: E402

SCRIPT = os.path.join(ROOT, "scripts", "thd.py")
CASES = os.path.join(ROOT, "tests", "cases")


def sine(cycles=31, length=64, harmonics=(), phase=0.3):
    n = np.arange(length)
    x = np.sin(2 * math.pi * cycles * n / length + phase)
    for order, dbc in harmonics:
        x += 10 ** (dbc / 20) * np.sin(2 * math.pi * order * cycles * n / length + 0.7 * order)
    return x


def run_bench(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, SCRIPT, "--bench"], env=env, cwd=ROOT,
                          capture_output=True, text=True)


def write_bench(folder, hold, coarse, fine, swapped):
    with open(os.path.join(folder, thd.BENCH_FILE), "w") as handle:
        handle.write("hold coarse fine swapped\n")
        for row in zip(hold, coarse, fine, swapped):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_hd3_at_minus_40():
    assert thd.thd_dbc(sine(harmonics=[(3, -40)]), 31) == pytest.approx(-40.0, abs=0.1)


def test_half_amplitude_reads_6_db_lower():
    assert thd.thd_dbc(sine(harmonics=[(3, -46.02)]), 31) == pytest.approx(-46.0, abs=0.1)


def test_harmonics_add_in_power():
    value = thd.thd_dbc(sine(harmonics=[(2, -50), (5, -50)]), 31)
    assert value == pytest.approx(-50 + 10 * math.log10(2), abs=0.1)


def test_folded_harmonic_is_found():
    # the 9th harmonic of bin 31 folds to bin 23
    assert thd.thd_dbc(sine(harmonics=[(9, -45)]), 31) == pytest.approx(-45.0, abs=0.1)


def test_non_coherent_record_fails():
    with pytest.raises(thd.RecordError):
        thd.thd_dbc(sine(cycles=31.3))


def test_short_record_fails():
    with pytest.raises(thd.RecordError):
        thd.thd_dbc(sine(cycles=3, length=8))


def test_wrong_fundamental_fails():
    with pytest.raises(thd.RecordError):
        thd.thd_dbc(sine(cycles=29), 31)


def test_repeating_phases_fail():
    with pytest.raises(thd.RecordError):
        thd.thd_dbc(sine(cycles=16))


def test_bench_reports_the_worse_read(tmp_path):
    clean = sine()
    bad = sine(harmonics=[(3, -45)])
    swapped = (clean < 0).astype(float)
    # the fine column is folded, as the swap delivers it
    write_bench(tmp_path, clean, clean, np.abs(bad), swapped)
    result = run_bench(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "thd_dbc = -45.0" in result.stdout

    write_bench(tmp_path, clean, bad, np.abs(clean), swapped)
    result = run_bench(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "thd_dbc = -45.0" in result.stdout


def test_bench_missing_file_fails(tmp_path):
    assert run_bench(tmp_path).returncode != 0


def test_bench_garbled_file_fails():
    result = run_bench(os.path.join(CASES, "thd_garbled"))
    assert result.returncode != 0
    assert "non-numeric" in result.stderr


def test_bench_short_record_fails(tmp_path):
    clean = sine(cycles=15, length=32)
    write_bench(tmp_path, clean, clean, np.abs(clean), (clean < 0).astype(float))
    assert run_bench(tmp_path).returncode != 0


def test_bench_out_of_range_sample_fails(tmp_path):
    clean = 0.4 * sine()
    coarse = clean.copy()
    coarse[5] = 1e6
    write_bench(tmp_path, clean, coarse, np.abs(clean), (clean < 0).astype(float))
    assert run_bench(tmp_path).returncode != 0


def test_bench_without_folder_fails():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, SCRIPT, "--bench"], env=env, cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0
