"""Encoder RTL against a Python reference, in Icarus and inside ngspice d_cosim."""

import random
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl/encoder_cosim.sv", ROOT / "rtl/encoder.sv"]
RESET_CODE = 18


def reference_code(c, f):
    fine = [1] + [(f >> k) & 1 for k in range(20)] + [0]
    ones = sum(1 for k in range(20) if fine[k] + fine[k + 1] + fine[k + 2] >= 2)
    upper = 1 if (c >> 2) & 1 or not c & 1 else 0
    magnitude = 16 * upper + ones - 3
    code = 32 + magnitude if (c >> 1) & 1 else 31 - magnitude
    return min(max(code, 0), 63)


def ideal_outputs(x):
    """Slice outputs for an input x in LSB, with no offsets."""
    c = sum(1 << k for k, threshold in enumerate((-16, 0, 16)) if x > threshold)
    base = 16 if abs(x) > 16 else 0
    f = sum(1 << k for k in range(20) if abs(x) > base + k - 2)
    return c, f


def vectors():
    records = []
    for code in range(64):
        c, f = ideal_outputs(code - 31.5)
        records.append((c, f, code))

    rng = random.Random(7)
    for _ in range(300):
        c = rng.randrange(8)
        level = rng.randrange(21)
        f = (1 << level) - 1
        for _ in range(rng.randrange(3)):
            f ^= 1 << rng.randrange(20)
        records.append((c, f, reference_code(c, f)))
    for _ in range(100):
        c, f = rng.randrange(8), rng.randrange(1 << 20)
        records.append((c, f, reference_code(c, f)))
    return records


def write_vectors(path, records):
    path.write_text("".join(f"{c:x} {f:05x} {code:02x}\n" for c, f, code in records))


def run_tb(tmp_path, vector_file):
    binary = tmp_path / "tb_encoder.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-s", "tb_encoder", "-o", str(binary),
         str(ROOT / "rtl/tb/tb_encoder.sv"), *map(str, SOURCES)],
        check=True,
    )
    return subprocess.run(
        ["vvp", "-n", str(binary), f"+vectors={vector_file}"],
        capture_output=True, text=True, timeout=60,
    )


def test_reference_known_answers():
    assert reference_code(*ideal_outputs(5.5)) == 37
    assert reference_code(*ideal_outputs(-20.5)) == 11
    assert reference_code(*ideal_outputs(31.5)) == 63
    assert reference_code(*ideal_outputs(-31.5)) == 0
    # one bubble in the thermometer is removed
    assert reference_code(0b011, 0b1101_1111) == 37
    # coarse errors are corrected by the over-range slices
    assert reference_code(0b011, (1 << 19) - 1) == 48
    assert reference_code(0b001, 0b11) == 32

def test_encoder_matches_reference(tmp_path):
    vector_file = tmp_path / "vectors.txt"
    write_vectors(vector_file, vectors())
    result = run_tb(tmp_path, vector_file)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "FAIL" not in result.stdout
    assert re.search(r"tb_encoder: 464 checked, 0 failed", result.stdout), result.stdout


def test_encoder_bench_catches_wrong_code(tmp_path):
    records = vectors()[:10]
    c, f, code = records[3]
    records[3] = (c, f, code ^ 1)
    vector_file = tmp_path / "vectors.txt"
    write_vectors(vector_file, records)
    result = run_tb(tmp_path, vector_file)
    assert result.returncode != 0
    assert "1 failed" in result.stdout


def test_encoder_bench_rejects_garbled_file(tmp_path):
    vector_file = tmp_path / "vectors.txt"
    vector_file.write_text("3 000ff 25\nthis is not a record\n")
    assert run_tb(tmp_path, vector_file).returncode != 0
    assert run_tb(tmp_path, tmp_path / "missing.txt").returncode != 0


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_encoder_in_ngspice(tmp_path):
    binary = tmp_path / "encoder.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-s", "encoder_cosim", "-o", str(binary), *map(str, SOURCES)],
        check=True,
    )
    # one conversion each 5 ns, with the register edge at 2 ns into the period
    inputs = [ideal_outputs(x) for x in (5.5, -20.5, 31.5, -0.5)]
    expected = [37, 11, 63, 31]
    names = [f"c{k}" for k in range(3)] + [f"f{k}" for k in range(20)] + ["ckd", "rst_n"]
    lines = ["encoder through d_cosim"]
    for k, name in enumerate(names[:23]):
        points = ["0 0"]
        for n, (c, f) in enumerate(inputs):
            word = c | (f << 3)
            level = 1.2 * ((word >> k) & 1)
            points.append(f"{n * 5 + 0.05}n {level}")
            points.append(f"{n * 5 + 4.95}n {level}")
        lines.append(f"v{name} a{name} 0 pwl({' '.join(points)})")
    lines.append("vckd ackd 0 pulse(0 1.2 2n 50p 50p 2.5n 5n)")
    lines.append("vrst_n arst_n 0 pwl(0 0 1n 0 1.05n 1.2)")
    analog = " ".join(f"a{name}" for name in names)
    digital = " ".join(f"d{name}" for name in names)
    lines.append(f"abridge [{analog}] [{digital}] tologic")
    lines.append(".model tologic adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p")
    outputs = " ".join(f"q{k}" for k in range(6))
    lines.append(f"adut [{digital}] [{outputs}] encoder")
    lines.append(f'.model encoder d_cosim simulation="ivlng" sim_args=["{binary}"] delay=10p')
    lines.append(f"aout [{outputs}] [{' '.join(f'v{k}' for k in range(6))}] toanalog")
    lines.append(".model toanalog dac_bridge out_low=0 out_high=1 t_rise=10p t_fall=10p")
    lines.append(".control")
    lines.append("tran 10p 20n")
    for n in range(len(inputs)):
        for k in range(6):
            lines.append(f"meas tran b{n}_{k} find v(v{k}) at={n * 5 + 4.5}n")
    lines.append(".endc")
    lines.append(".end")
    deck = tmp_path / "encoder.sp"
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(
        ["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120
    )
    assert result.returncode == 0, result.stderr
    values = dict(re.findall(r"^(b\d_\d)\s*=\s*(\S+)", result.stdout, re.M))
    assert len(values) == 6 * len(inputs), result.stdout
    for n, code in enumerate(expected):
        read = sum(1 << k for k in range(6) if float(values[f"b{n}_{k}"]) > 0.5)
        assert read == code, f"conversion {n}: read {read}, expected {code}"
