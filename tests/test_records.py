"""Decision record reader (format tempbridge decisions v1)."""

from pathlib import Path

import pytest

from tempbridge import refloop
from tempbridge.records import RecordError, read_record, write_record

CASES = Path(__file__).parent / "cases"


def test_good_record():
    a, b = read_record(CASES / "record_good_m4.txt")
    assert a == [1, 0, 1, 1]
    assert b == [0, 1, 0, 0]


def test_round_trip(tmp_path):
    bits_a = refloop.loop(0.32, 64)
    bits_b = refloop.loop(-0.32, 64)
    p = tmp_path / "rec.txt"
    write_record(p, bits_a, bits_b)
    assert read_record(p) == (bits_a, bits_b)


@pytest.mark.parametrize("name,where", [
    ("record_truncated.txt", "truncated"),
    ("record_garbled.txt", ":4:"),
    ("record_out_of_order.txt", ":3:"),
    ("record_no_header.txt", ":1:"),
])
def test_bad_records_fail_naming_the_line(name, where):
    with pytest.raises(RecordError, match=where):
        read_record(CASES / name)


@pytest.mark.parametrize("body,where", [
    ("A 0 0 1\nA 1 0 0\nB 0 0 1\nB 1 1 1\n", ":4:"),         # wrong pol in half B
    ("A 0 0 1\nA 1 0 2\nB 0 1 1\nB 1 1 1\n", ":3:"),         # b = 2
    ("A 0 0 1\nA 1 0 0\nB 0 1 1\nB 1 1 1\nA 2 0 1\n", ":6:"),  # A after B
    ("B 0 1 1\nB 1 1 1\n", "half A has 0"),                   # A missing
    ("A 0 0 1\nA 1 0 0\nB 0 1 1\nB 1 1 1 7\n", ":5:"),       # extra field
    ("A 0 0 1\n\nA 1 0 0\nB 0 1 1\nB 1 1 1\n", ":3:"),       # blank line
])
def test_more_bad_records(tmp_path, body, where):
    p = tmp_path / "rec.txt"
    p.write_text("# tempbridge decisions v1\n" + body)
    with pytest.raises(RecordError, match=where):
        read_record(p)


def test_missing_and_empty(tmp_path):
    with pytest.raises(RecordError):
        read_record(tmp_path / "none.txt")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(RecordError):
        read_record(tmp_path / "empty.txt")
