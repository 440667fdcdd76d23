"""Bench-side trim search against behavioural slices with known offsets."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# offsets in trim steps, both signs, two beyond the trim range
OFFSETS = [-40, 40, -31.2, 31.7, -0.4, 0.4, -5.3, 5.3, 12.6, -12.6, 17.1, -17.9,
           1.5, -1.5, 0.9, -0.9, 25.2, -25.2, 8.8, -8.8, 3.3, -3.3, 19.97]


def expected_code(offset):
    """Highest code whose trip point stays below zero, as a binary search on 0/1 decisions finds."""
    below = [code for code in range(64) if offset + code - 32 < 0]
    return max(below) if below else 0


def run_search(tmp_path, periods_per_bit=3, offsets=OFFSETS):
    binary = tmp_path / "tb_trim_search.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-s", "tb_trim_search", f"-Ptb_trim_search.PERIODS_PER_BIT={periods_per_bit}",
         "-o", str(binary), str(ROOT / "rtl/tb/tb_trim_search.sv"), str(ROOT / "benches/trim_search.sv")],
        check=True,
    )
    offset_file = tmp_path / "offsets.txt"
    offset_file.write_text(" ".join(str(value) for value in offsets) + "\n")
    return subprocess.run(
        ["vvp", "-n", str(binary), f"+offsets={offset_file}"],
        capture_output=True, text=True, timeout=60,
    )


def found_codes(stdout):
    return {int(j): int(code) for j, code in re.findall(r"^code (\d+) (\d+)$", stdout, re.M)}


def test_expected_code_known_answers():
    assert expected_code(-5.3) == 37
    assert expected_code(5.3) == 26
    assert expected_code(-40) == 63
    assert expected_code(40) == 0


def test_search_finds_every_code(tmp_path):
    result = run_search(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "FAIL" not in result.stdout
    assert "edges 19" in result.stdout
    codes = found_codes(result.stdout)
    assert len(codes) == len(OFFSETS)
    for slice_index, offset in enumerate(OFFSETS):
        code = codes[slice_index]
        assert code == expected_code(offset), f"slice {slice_index}, offset {offset}"
        if 0 < code < 63:
            residual = offset + code - 32
            assert -1 < residual < 0


def test_early_decisions_are_caught(tmp_path):
    result = run_search(tmp_path, periods_per_bit=2)
    codes = found_codes(result.stdout)
    assert result.returncode != 0 or any(
        codes.get(j) != expected_code(offset) for j, offset in enumerate(OFFSETS)
    )


def test_short_offset_file_fails(tmp_path):
    assert run_search(tmp_path, offsets=OFFSETS[:5]).returncode != 0
