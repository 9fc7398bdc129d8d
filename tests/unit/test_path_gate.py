"""`path --against spice` exits 1 on a miss: ifstac.path.path_misses just past the 10% bar on
each side, for each term (the CSM's arrival, OpenSTA's), one path edge of several at a time."""
import math
from types import SimpleNamespace

import pytest

from ifstac.path import PATH_BAR, PathEdge, path_misses

SPICE = [200e-12, 310e-12, 455e-12]


def edges(k=None, what="csm", factor=1.0):
    out = []
    for i, s in enumerate(SPICE):
        pe = PathEdge(SimpleNamespace(name=f"ff{i}/CLK->ff{i + 1}/D", check=""), "rise", [SimpleNamespace(edge="fall")],
                      csm=s * 1.02, spice=s, sta=s * 0.97)
        if i == k:
            setattr(pe, what, s * factor if factor is not None else None)
        out.append(pe)
    return out


def test_all_within_passes():
    assert path_misses(edges(), ["spice", "sta"]) == []
    assert PATH_BAR == 0.10


@pytest.mark.parametrize("what, label", [("csm", "CSM"), ("sta", "OpenSTA")])
@pytest.mark.parametrize("k", range(len(SPICE)))
@pytest.mark.parametrize("sign", [1, -1])
def test_one_edge_just_past_the_bar_fails_alone(what, label, k, sign):
    bad = path_misses(edges(k, what, 1 + sign * 0.1001), ["spice", "sta"])
    assert len(bad) == 1 and bad[0].startswith(f"miss: ff{k}/CLK->ff{k + 1}/D rise->fall: {label}")
    assert f"{sign * 10.01:+.2f}%" in bad[0]
    assert path_misses(edges(k, what, 1 + sign * 0.0999), ["spice", "sta"]) == []


def test_what_was_not_asked_for_or_cannot_be_judged():
    far = edges(1, "sta", 1.5)
    assert path_misses(far, ["spice"]) == []                       # OpenSTA not asked for
    assert path_misses(far, ["spice", "sta"], sta_judged=False) == []   # a clock waveform: OpenSTA sees a ramp
    assert path_misses(edges(1, "csm", 1.5), ["sta"]) == []        # no ngspice deck: nothing to judge against
    b = edges(1, "csm", 1.5)
    b[1].blocked = "side input holds the path"
    assert path_misses(b, ["spice"]) == []


@pytest.mark.parametrize("what", ["csm", "spice", "sta"])
def test_a_missing_arrival_is_a_miss_never_a_pass(what):
    bad = path_misses(edges(2, what, None), ["spice", "sta"])
    assert len(bad) == 1 and "ff2/CLK" in bad[0] and "no " in bad[0]
    nan = edges(2, what, math.nan)
    assert len(path_misses(nan, ["spice", "sta"])) == 1


@pytest.mark.parametrize("check, sign, word", [("setup", -1, "optimistic"), ("setup", 1, "pessimistic"),
                                               ("hold", 1, "optimistic"), ("hold", -1, "pessimistic"),
                                               ("", -1, "optimistic"), ("", 1, "pessimistic")])
def test_a_miss_names_its_side(check, sign, word):
    """Early on a setup path and late on a hold path is optimistic, just past the bar either way."""
    e = edges(1, "sta", 1 + sign * 0.1001)
    for pe in e:
        pe.path.check = check
    bad = path_misses(e, ["spice", "sta"])
    assert len(bad) == 1 and bad[0].endswith(f"(bar 10%, {word})"), bad
