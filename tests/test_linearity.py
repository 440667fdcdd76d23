import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import linearity  # noqa: E402

CASES = ROOT / "tests/cases"


def staircase(transfer):
    return [(code - 31.5, transfer(code - 31.5)) for code in range(64)]


def ideal(x):
    return int(x + 31.5)


def run_cli(path):
    return subprocess.run(
        [sys.executable, str(ROOT / "scripts/linearity.py"), str(path)],
        capture_output=True, text=True,
    )


def test_ideal_quantizer():
    pairs = staircase(ideal)
    assert linearity.end_point_error(pairs) == 0
    assert linearity.missing_codes(pairs) == 0


def test_single_code_error_is_one_lsb():
    pairs = staircase(ideal)
    pairs[20] = (pairs[20][0], pairs[20][1] + 1)
    assert linearity.end_point_error(pairs) == pytest.approx(1.0, abs=1e-12)
    assert linearity.missing_codes(pairs) == 1


def test_order_does_not_matter():
    pairs = staircase(ideal)
    pairs[40] = (pairs[40][0], pairs[40][1] - 2)
    assert linearity.end_point_error(pairs) == pytest.approx(2.0)
    assert linearity.end_point_error(pairs[::-1]) == pytest.approx(2.0)


def test_double_gain_is_caught():
    pairs = staircase(lambda x: min(max(int(2 * x + 31.5), 0), 63))
    assert linearity.end_point_error(pairs) >= 15
    assert linearity.missing_codes(pairs) >= 30


def test_half_gain_leaves_half_the_codes_missing():
    pairs = staircase(lambda x: int(x / 2 + 32))
    assert linearity.missing_codes(pairs) == 32


def test_reversed_sign_is_refused():
    pairs = staircase(lambda x: 63 - ideal(x))
    with pytest.raises(ValueError):
        linearity.end_point_error(pairs)


def test_missing_codes_counted_exactly():
    pairs = staircase(ideal)
    for index in (5, 6, 50):
        pairs[index] = (pairs[index][0], pairs[index][1] + 1)
    # codes 5 and 50 are lost, code 6 is still produced by input 5
    assert linearity.missing_codes(pairs) == 2


def test_wrong_number_of_codes_fails():
    with pytest.raises(ValueError):
        linearity.end_point_error(staircase(ideal)[:-1])
    with pytest.raises(ValueError):
        linearity.missing_codes(staircase(ideal) + [(0.5, 32)])


def test_inputs_off_the_code_centres_fail():
    pairs = staircase(ideal)
    pairs[10] = (pairs[10][0] + 0.25, pairs[10][1])
    with pytest.raises(ValueError):
        linearity.end_point_error(pairs)


def test_cli_prints_both_figures():
    result = run_cli(CASES / "linearity_ideal.txt")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["code_error_lsb = 0.0000", "missing_codes = 0"]


def test_cli_with_one_code_error(tmp_path):
    pairs = staircase(ideal)
    pairs[33] = (pairs[33][0], 31)
    path = tmp_path / "record.txt"
    path.write_text("".join(f"{x} {code}\n" for x, code in pairs))
    result = run_cli(path)
    assert result.returncode == 0, result.stderr
    assert "code_error_lsb = 2.0000" in result.stdout
    assert "missing_codes = 1" in result.stdout


@pytest.mark.parametrize("name", ["linearity_garbled.txt", "linearity_short.txt", "no_such_file.txt"])
def test_cli_fails_on_bad_input(name):
    result = run_cli(CASES / name)
    assert result.returncode != 0
    assert "code_error_lsb" not in result.stdout
