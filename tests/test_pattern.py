import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import pattern  # noqa: E402

CASES = ROOT / "tests" / "cases"


def bits(rows):
    word = pattern.word(rows)
    return [[word >> (16 * row + column) & 1 for column in range(16)] for row in range(16)]


def test_checkerboard_word():
    rows = pattern.read(CASES / "checkerboard.txt")
    assert f"{pattern.word(rows):064x}" == "aaaa5555" * 8


def test_bit_order_row_then_column():
    rows = [["1G"] * 16 for _ in range(16)]
    rows[1][3] = "150"
    word = pattern.word([[pattern.ohms(cell, "case", 1) for cell in row] for row in rows])
    assert word == 1 << 19


def test_trip_sides():
    assert pattern.word([[5e3] * 16] * 16) == (1 << 256) - 1
    assert pattern.word([[500e3] * 16] * 16) == 0


def test_units():
    assert pattern.ohms("5k", "case", 1) == 5e3
    assert pattern.ohms("1G", "case", 1) == 1e9
    assert pattern.ohms("150", "case", 1) == 150


def test_permuted_case_is_not_symmetric():
    grid = bits(pattern.read(CASES / "permuted.txt"))
    columns = [tuple(grid[row][column] for row in range(16)) for column in range(16)]
    assert len({tuple(row) for row in grid}) == 16
    assert len(set(columns)) == 16
    assert grid != grid[::-1]
    assert grid != [row[::-1] for row in grid]
    assert grid != [row[4:8] + row[0:4] + row[8:] for row in grid]


def test_params_name_every_cell():
    text = pattern.params(pattern.read(CASES / "checkerboard.txt"))
    assert "r_0_0=150 " in text and "r_15_15=150" in text and "r_0_2=5000 " in text
    assert text.count("=") == 256


@pytest.mark.parametrize("text", ["", "150 " * 15 + "\n" * 16, ("150 " * 16 + "\n") * 15, ("150 " * 15 + "x\n") * 16,
                                  ("150 " * 15 + "-5k\n") * 16])
def test_garbled_pattern_fails(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        pattern.read(path)


def test_missing_pattern_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "pattern.py"), "hex", str(tmp_path / "none.txt")],
                            capture_output=True, text=True)
    assert result.returncode != 0
