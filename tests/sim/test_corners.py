"""Six corners in one OpenSTA session: `ifstac emit --lib` of sg13g2_buf_1 at each shipped
corner, read together with define_corners, a chain of buffers timed at each; the arrivals
order as the corners' supplies and processes do.  (sg13g2_buf_1: a sample cell that UNMET.md's
left-out table keeps in the library at all six corners; sg13g2_inv_1 misses at fast_1p65V.)  The
six libraries' values against decks of each corner's own models: tests/sim/test_corner_reference.py."""
from conftest import SHIPPED_CORNERS
from ifstac.check_values import leakage_check, leakage_entries
from ifstac.liberty.reader import read_header
from ifstac.sta.compare import read_warnings
from ifstac.sta.corners import multi_corner

CORNERS = SHIPPED_CORNERS
CHAIN = """module chain (a, y);
  input a;
  output y;
  wire n1, n2, n3;
  sg13g2_buf_1 u1 (.A(a), .X(n1));
  sg13g2_buf_1 u2 (.A(n1), .X(n2));
  sg13g2_buf_1 u3 (.A(n2), .X(n3));
  sg13g2_buf_1 u4 (.A(n3), .X(y));
endmodule
"""


def test_six_corners_in_one_sta_session(kit, runner, corner_libs, tmp_path):
    libs = corner_libs
    for c in CORNERS:
        assert read_warnings(libs[c]) == []
        # each file carries its own corner's operating conditions, from the shipped file of that corner
        assert read_header(libs[c]).operating_conditions == kit.corner(c).header.operating_conditions
        # and its leakage entries, each against its state's own .op at that corner
        leaks = leakage_check(kit, kit.corner(c), leakage_entries(libs[c]), runner)
        assert len(leaks) == 3 and not [r.line() for r in leaks if not r.ok]
    (tmp_path / "chain.v").write_text(CHAIN)
    got, warn = multi_corner(libs, tmp_path / "chain.v", "chain", period=10.0, slew=0.1)
    assert warn == []
    arr = {c: a for c, (a, _) in got.items()}
    assert set(arr) == set(CORNERS) and all(a > 0 for a in arr.values())
    # slow silicon at low VDD and high temperature is slowest; a higher VDD is faster at each process
    assert arr["slow"] > arr["slow_1p35V"] > arr["fast_1p65V"]
    assert arr["slow"] > arr["typ"] > arr["fast"]
    assert arr["typ"] > arr["typ_1p50V"] and arr["fast"] > arr["fast_1p65V"]
    # not one table under six names: the spread is large
    assert arr["slow"] / arr["fast_1p65V"] > 2.0
