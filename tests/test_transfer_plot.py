import pytest

from transfer_plot import plot, read_staircase


def write(tmp_path, text):
    path = tmp_path / "staircase.txt"
    path.write_text(text)
    return path


def test_pairs_are_read_and_sorted(tmp_path):
    pairs = read_staircase(write(tmp_path, "15.5 47\n-31.5 0\n0.5 32\n"))
    assert pairs == [(-31.5, 0), (0.5, 32), (15.5, 47)]


@pytest.mark.parametrize("text", ["", "15.5\n", "15.5 47 3\n", "x 47\n", "15.5 64\n", "15.5 -1\n"])
def test_missing_or_garbled_records_fail(tmp_path, text):
    with pytest.raises(ValueError):
        read_staircase(write(tmp_path, text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        read_staircase(tmp_path / "absent.txt")


def test_plot_writes_a_png(tmp_path):
    out = tmp_path / "transfer.png"
    plot([(value - 31.5, value) for value in range(64)], "test", out)
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
