"""Waveform files: bad input is one clear line naming file and row."""
import pytest

from ifstac.csm.direct import parse_load
from ifstac.errors import InputError
from ifstac.waveform import check_wave, read_wave


def w(tmp_path, text, name="w.csv"):
    p = tmp_path / name
    p.write_text(text)
    return p


def test_reads_header_comments_and_spaces(tmp_path):
    t, v, rows = read_wave(w(tmp_path, "# a clock\ntime,voltage\n0,0\n\n1e-10, 0.6\n2e-10 1.2\n"))
    assert list(t) == [0, 1e-10, 2e-10] and list(v) == [0, 0.6, 1.2] and rows == [3, 5, 6]
    check_wave("w.csv", t, v, rows, 1.2, 0.5, True)


@pytest.mark.parametrize("text,needle", [
    ("0,0\n", "at least two points"),
    ("time,voltage\n", "at least two points"),
    ("0,0\n1e-10,0.6\n1e-10,1.2\n", ":3: time"),
    ("0,0\n2e-10,0.6\n1e-10,1.2\n", ":3: time"),
    ("0,0\n1e-10,nan\n", ":2: NaN"),
    ("0,0\n1e-10,abc\n", ":2: expected numbers"),
    ("0,0,1\n1e-10,1\n", ":1: expected two columns"),
])
def test_bad_files(tmp_path, text, needle):
    with pytest.raises(InputError) as e:
        read_wave(w(tmp_path, text))
    assert needle in str(e.value) and "w.csv" in str(e.value) and "\n" not in str(e.value)


def test_rails_and_threshold(tmp_path):
    t, v, rows = read_wave(w(tmp_path, "0,0\n1e-10,5.0\n2e-10,1.2\n"))
    with pytest.raises(InputError, match=r":2: 5 V is far outside"):
        check_wave("w.csv", t, v, rows, 1.2, 0.5, True)
    t, v, rows = read_wave(w(tmp_path, "0,0\n1e-10,0.4\n2e-10,0.5\n"))
    with pytest.raises(InputError, match="never crosses the delay threshold 0.6 V upwards"):
        check_wave("w.csv", t, v, rows, 1.2, 0.5, True)
    t, v, rows = read_wave(w(tmp_path, "0,0\n1e-10,1.2\n"))
    with pytest.raises(InputError, match="downwards"):
        check_wave("w.csv", t, v, rows, 1.2, 0.5, False)


def test_loads():
    assert parse_load("c:5f").c1 == pytest.approx(5e-15)
    pi = parse_load("pi:4f,300,12f")
    assert (pi.c1, pi.r, pi.c2) == pytest.approx((4e-15, 300.0, 12e-15)) and pi.is_pi
    assert parse_load("pi:1p,1k,2p").r == pytest.approx(1e3)
    for bad in ("5f", "c:", "c:5q", "pi:4f,300", "pi:4f,0,12f", "r:5", "c:2n"):
        with pytest.raises(InputError):
            parse_load(bad)
