"""The landing check's sample: one cell of every kind claimed is built fresh, emitted, and
checked against direct transistor-level ngspice on waveforms its CSM never saw."""
import pytest
from conftest import COMBINATIONAL, SEQUENTIAL, own_and_settled, pin_moving_arcs

from ifstac.csm.build import build_cells
from ifstac.csm.model import load
from ifstac.liberty.reader import read_liberty
from ifstac.leftout import judge, left_out, read_table
from ifstac.validate import arc_items, failures, validate

# the storage group each sequential kind carries in Liberty
STORAGE = {"sg13g2_dfrbp_1": "ff", "sg13g2_dfrbpq_2": "ff", "sg13g2_sdfrbp_2": "ff", "sg13g2_sdfbbp_1": "ff",
           "sg13g2_dllrq_1": "latch", "sg13g2_slgcp_1": "clock_gating_integrated_cell"}


@pytest.mark.parametrize("cell", [c for c in SEQUENTIAL + COMBINATIONAL
                                  if c not in ("sg13g2_dfrbp_1", "sg13g2_nand2_1")])  # those two: test_calc_validate
def test_kind_against_direct_ngspice(kit, typ, runner, build_dir, emitted, cell):
    """Every arc of the cell, one waveform of each unseen family and one load, from the model's own
    walk and (where that walk moves the related pin) from the state settled: within 5% of direct
    ngspice in delay and slew, by a finite value."""
    pts = validate(kit, typ, [cell], runner, build_dir, per_family=1, loads_per_wave=1, jobs=2)
    (path,) = build_cells(kit, typ, [cell], runner, build_dir)
    arcs = {f"{a.pin}:{a.output}:{a.edge}" for a in load(path).arcs}
    assert arcs and {p.arc for p in pts} == arcs           # every arc of the model was checked
    own, settled = own_and_settled(pts)
    assert len(own) == 4 * len(arcs)
    # and from the state settled wherever the model's walk moved the related pin
    moving = pin_moving_arcs(kit, typ, cell) & arcs
    assert len(settled) == 4 * len(moving) and {p.arc for p in settled} == moving
    assert all(p.csm_delay is not None for p in pts)
    rows = read_table(kit=kit)
    # CI's gate: a miss not on UNMET.md's left-out table fails, and so would a listed item that
    # passes on its row's own cases (these are 4 cases an arc, no row's own)
    assert judge(rows, "validate", typ, "schematic", arc_items(pts),
                 own_cases=lambda r: r.same_cases(typ, 1, 1)) == []
    assert not failures(pts) or all(k.split()[0] in left_out(rows, typ, "schematic") for k in failures(pts))


def test_every_kind_is_in_the_library(emitted, build_dir, typ, kit):
    """Each sampled cell is in the emitted file with its storage group and one timing group
    per CSM arc output pair (rise and fall tables inside), unless UNMET.md's left-out table
    has a row for it at typ: then it is not in the file, and the header names it."""
    lib = read_liberty(emitted)
    left = left_out(read_table(kit=kit), typ, "schematic")
    for cell in SEQUENTIAL + COMBINATIONAL:
        g = lib.find_group("cell", cell)
        if cell in left:
            assert g is None, cell
            assert f"{cell}: " in lib.get("comment")
            assert all(r.brief() in lib.get("comment") for r in left[cell])
            continue
        assert g is not None, cell
        kind = STORAGE.get(cell)
        if kind == "clock_gating_integrated_cell":
            assert g.get("clock_gating_integrated_cell"), cell
        elif kind:
            assert g.find_group(kind) is not None, cell
        else:
            assert g.find_group("ff") is None and g.find_group("latch") is None
        m = load(build_dir / "models" / f"{cell}_{typ.name}.csm.json")
        for a in m.arcs:
            pin = g.find_group("pin", a.output)
            rel = [t for t in pin.find_groups("timing") if t.get("related_pin").strip('"') == a.pin]
            assert rel, (cell, a.pin, a.output)
            kind_tab = "cell_rise" if a.edge == "rise" else "cell_fall"
            assert any(t.find_group(kind_tab) is not None for t in rel), (cell, a.pin, a.output, a.edge)
