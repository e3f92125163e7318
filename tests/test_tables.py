from pathlib import Path

import pytest

from measure.tables import read_columns

CASES = Path(__file__).resolve().parent / "cases"


def test_good_file():
    rows = read_columns(CASES / "wrdata_good.txt", 3)
    assert len(rows) == 3
    assert rows[2] == [2e-8, 1.725, 1.275]


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_short_row.txt", "wrdata_nan.txt", "wrdata_empty.txt"])
def test_bad_file_fails(name):
    with pytest.raises(ValueError):
        read_columns(CASES / name, 3)


def test_wrong_column_count_fails():
    with pytest.raises(ValueError):
        read_columns(CASES / "wrdata_good.txt", 2)


def test_missing_file_fails():
    with pytest.raises(OSError):
        read_columns(CASES / "no_such_file.txt", 3)
