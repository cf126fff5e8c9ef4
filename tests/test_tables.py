from pathlib import Path

import numpy as np
import pytest

from scord.errors import TableError
from scord.tables import read_row, read_table, read_waveform

CASES = Path(__file__).resolve().parent / "cases" / "tables"


def test_reads_columns_by_name():
    table = read_table(CASES / "good.txt", ("p_dbm", "out_v"))
    assert list(table) == ["idx", "p_dbm", "out_v"]
    assert np.array_equal(table["p_dbm"], [-30.0, -28.0, -26.0])
    assert table["out_v"][1] == pytest.approx(0.2413)


def test_repeated_scale_column_is_merged():
    table = read_table(CASES / "repeated_scale.txt")
    assert list(table) == ["idx", "p_dbm"]
    assert np.array_equal(table["idx"], [0.0, 1.0])


@pytest.mark.parametrize("name, fault", [
    ("empty.txt", "empty"),
    ("header_only.txt", "no rows"),
    ("truncated.txt", "truncated"),
    ("ragged.txt", "line 3 has 4 fields"),
    ("garbled.txt", "not a number"),
    ("not_finite.txt", "holds nan"),
    ("no_header.txt", "no column names"),
    ("clashing_columns.txt", "appears twice"),
])
def test_bad_table_fails(name, fault):
    with pytest.raises(TableError, match=fault) as caught:
        read_table(CASES / name)
    assert name in str(caught.value)


def test_missing_file_fails():
    with pytest.raises(TableError, match="missing"):
        read_table(CASES / "absent.txt")


def test_absent_column_fails():
    with pytest.raises(TableError, match="no column 'vs_v'"):
        read_table(CASES / "good.txt", ("p_dbm", "vs_v"))


def test_row_reader_wants_one_row():
    with pytest.raises(TableError, match="one row, found 3"):
        read_row(CASES / "good.txt")


def test_waveform_time_must_increase():
    with pytest.raises(TableError, match="time does not increase"):
        read_waveform(CASES / "time_backwards.txt", "v(out)")
