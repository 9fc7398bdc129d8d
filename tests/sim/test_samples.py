"""The committed Liberty samples (full check and power grids): OpenSTA reads them without a
warning, they carry the timing checks and power, and Yosys takes the clock gate as an ICG."""
from pathlib import Path

import pytest

from ifstac.liberty.reader import read_liberty
from ifstac.sta.compare import read_warnings

SAMPLES = Path(__file__).resolve().parent.parent.parent / "samples"


@pytest.mark.parametrize("cell", ["sg13g2_dfrbp_1", "sg13g2_slgcp_1"])
def test_sample_reads_without_warnings(cell):
    assert read_warnings(SAMPLES / f"ifstac_typ_{cell}.lib") == []


def test_flop_sample_has_full_check_tables():
    cell = read_liberty(SAMPLES / "ifstac_typ_sg13g2_dfrbp_1.lib").find_group("cell", "sg13g2_dfrbp_1")
    t = {tg.get("timing_type"): tg for tg in cell.find_group("pin", "D").find_groups("timing")}
    for kind in ("rise_constraint", "fall_constraint"):
        su, ho = ([[float(x) for x in r.strip('"').split(",")] for r in t[tt].find_group(kind).get_attr("values").values]
                  for tt in ("setup_rising", "hold_rising"))
        assert len(su) == 4 and all(len(r) == 4 for r in su)
        # the same data edge in the same state: it must not both meet setup and hold anywhere
        assert all(su[i][j] + ho[i][j] > 0 for i in range(4) for j in range(4))
        # a slower clock edge moves the capture later: less setup needed
        assert all(su[i][3] < su[i][0] for i in range(4))
    assert cell.find_group("pin", "Q").find_groups("internal_power")


def test_clock_gate_sample_is_an_icg_for_yosys():
    from ifstac.synth.check import clockgate
    icg, cells = clockgate(SAMPLES / "ifstac_typ_sg13g2_slgcp_1.lib")
    assert icg == "sg13g2_slgcp_1" and cells.get("sg13g2_slgcp_1") == 1
