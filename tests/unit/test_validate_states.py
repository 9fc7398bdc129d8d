"""ifstac.validate.arc_cases: an arc's cases start in every state its model stands for, in turn,
its own first, so that a state the model answers for but does not reproduce is measured."""
from types import SimpleNamespace as NS

from ifstac.validate import arc_cases, case_tag


def _model(*state_lists):
    arcs = [NS(pin="CLK", output="Q", edge=e, pin_edge="rise", states=list(s)) for e, s in
            zip(("rise", "fall"), state_lists)]
    return NS(arcs=arcs, corner={"tscale": 1.0})


def test_states_in_turn_own_first():
    m = _model(["010_1", "011_1", "110_1", "111_1"], ["001_0"])
    got = [(am.edge, fam, st) for am, fam, _, _, _, _, st in arc_cases(m, 1.2, 1, 1)]
    assert [x for x in got if x[0] == "rise"] == [("rise", "tail", "010_1"), ("rise", "rc", "011_1"),
                                                   ("rise", "plateau", "110_1"), ("rise", "ramp", "111_1")]
    assert {st for e, _, st in got if e == "fall"} == {"001_0"}
    # more cases than states: every state gets its share, each family meets more than one state
    rise = [(fam, st) for am, fam, _, _, _, _, st in arc_cases(m, 1.2, 8, 2) if am.edge == "rise"]
    assert len(rise) == 64 and all(sum(1 for _, s in rise if s == x) == 16 for x in m.arcs[0].states)
    assert all(len({s for f, s in rise if f == fam}) == 4 for fam in ("tail", "rc", "plateau", "ramp"))
    # a model that names no states: the arc's own
    assert {st for *_, st in arc_cases(_model([], []), 1.2, 1, 1)} == {""}


def test_case_tag_names_another_state():
    am = _model(["010_1", "110_1"]).arcs[0]
    ld = NS(label=lambda: "c1f")
    assert case_tag("c", NS(name="typ"), am, "w", ld, "010_1") == case_tag("c", NS(name="typ"), am, "w", ld)
    assert case_tag("c", NS(name="typ"), am, "w", ld, "110_1").endswith("_in110_1")
