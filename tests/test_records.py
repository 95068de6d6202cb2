import numpy as np
import pytest

from tutrix.records import RecordError, read_record


def test_good_record_by_name(cases):
    record = read_record(cases / "records" / "good.dat", columns=["v(a)", "V(B)"])
    assert record.names == ["time", "v(a)", "v(b)"]
    assert len(record) == 3
    assert np.allclose(record.time, [0, 1e-9, 2e-9])
    assert np.allclose(record["v(a)"], [0, 0.5, 1.0])
    assert np.allclose(record["v(b)"], [1.8, 1.7, 1.6])
    assert np.allclose(record.column(2), record["v(b)"])


def test_missing_file(tmp_path):
    with pytest.raises(RecordError, match="no such record"):
        read_record(tmp_path / "absent.dat")


def test_missing_column(cases):
    with pytest.raises(RecordError, match="no column 'v\\(c\\)'"):
        read_record(cases / "records" / "good.dat", columns=["v(a)", "v(c)"])


def test_missing_column_by_position(cases):
    record = read_record(cases / "records" / "good.dat")
    with pytest.raises(RecordError, match="no column 3"):
        record.column(3)


def test_too_few_rows(cases):
    with pytest.raises(RecordError, match="3 rows, at least 4"):
        read_record(cases / "records" / "good.dat", min_rows=4)


@pytest.mark.parametrize("name, message", [
    ("empty.dat", "empty"),
    ("header_only.dat", "0 rows"),
    ("truncated.dat", "line 4 has 2 values"),
    ("words.dat", "line 3 is not numeric"),
    ("text.dat", "line 3 holds a value that is not finite"),
    ("time_back.dat", "time does not increase at line 4"),
    ("no_time.dat", "not time"),
])
def test_garbled_records_fail(cases, name, message):
    with pytest.raises(RecordError, match=message):
        read_record(cases / "records" / name)
