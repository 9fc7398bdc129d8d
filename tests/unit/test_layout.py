"""Pure parts of the extracted view: Magic's netlist read and renamed, netgen's verdict read."""
import pytest

from ifstac.errors import LayoutError
from ifstac.layout.lvs import differences
from ifstac.layout.spice import read_extracted
from ifstac.views import View

MAGIC = """* NGSPICE file created from sg13g2_inv_1.ext - technology: ihp-sg13g2

.subckt sg13g2_inv_1 Y A VSS
+ VDD
X0 Y A VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u
X1 Y A VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u
+ as=0.3808p ps=2.92u w=1.12u l=0.13u
C0 Y VDD 0.17546f
C1 a_1# A 0.5f
.ends
"""


def test_read_and_rename():
    e = read_extracted(MAGIC, "sg13g2_inv_1", "inv.spice")
    assert e.ports == ("Y", "A", "VSS", "VDD")
    assert len(e.devices) == 2 and len(e.caps) == 2
    assert e.total_cap() == pytest.approx(0.67546e-15)
    assert e.devices[1].rest[-1] == "l=0.13u"             # continuation joined
    text = e.subckt("sg13g2_inv_1_ext", ["Y", "A", "VDD", "VSS"], {"a_1#": "net9"})
    assert text.splitlines()[0] == ".subckt sg13g2_inv_1_ext Y A VDD VSS"
    assert "C1 net9 A 0.5f" in text
    assert "C0" not in e.subckt("x", list(e.ports), {}, caps=False)


@pytest.mark.parametrize("bad,needle", [
    (MAGIC.replace("C1 a_1# A 0.5f", "R1 a_1# A 10"), "neither a MOS"),
    (MAGIC.replace(".ends\n", ""), "no complete .subckt"),
    (MAGIC.replace("0.5f", "0.5q"), "capacitor value"),
])
def test_read_rejects(bad, needle):
    with pytest.raises(LayoutError, match=needle) as e:
        read_extracted(bad, "sg13g2_inv_1", "inv.spice")
    assert "sg13g2_inv_1" in str(e.value)


def test_floating_comment_and_two_terminal_instances():
    t = MAGIC.replace("C1 a_1# A 0.5f", "C1 a_1# A 0.5f $ **FLOATING").replace(
        "C0 Y VDD 0.17546f", "X2 VSS A dantenna l=0.78u w=0.78u\nC0 Y VDD 0.17546f")
    e = read_extracted(t, "sg13g2_inv_1", "inv.spice")
    d = [x for x in e.devices if x.name == "X2"][0]
    assert d.nets == ("VSS", "A") and d.rest[0] == "dantenna"
    assert e.caps[1].rest == ("0.5f",)


def test_netgen_verdicts():
    ok = {"devices": [[["sg13_lv_nmos", 1]], [["sg13_lv_nmos", 1]]], "nets": [3, 3], "badnets": [],
          "badelements": [], "pins": [["A", "Y"], ["A", "Y"]]}
    assert differences(ok, "\nCircuits match uniquely.\n") == []
    prop = dict(ok, properties=[[["sg13_lv_nmos:5", [["w", "8.4e-7"]]], ["sg13_lv_nmos:N2", [["w", "7.4e-7"]]]]])
    assert differences(prop, "Circuits match uniquely.\nProperty errors were found.") == [
        "layout X5 (sg13_lv_nmos) w=8.4e-7 vs schematic XN2 (sg13_lv_nmos) w=7.4e-7"]
    more = dict(ok, devices=[[["sg13_lv_nmos", 2]], [["sg13_lv_nmos", 1]]], nets=[4, 3])
    d = differences(more, "Netlists do not match.")
    assert d[0] == "devices sg13_lv_nmos 2 in layout vs 1 in schematic" and d[1] == "nets 4 in layout vs 3 in schematic"
    assert differences(ok, "Netlists do not match.") == ["Netlists do not match."]


def test_view_names():
    v = View("extracted")
    assert (v.model_suffix, v.lib_suffix) == ("_ext", "_extracted")
    assert View().model_suffix == "" and not View().extracted
    with pytest.raises(Exception, match="--view"):
        View("layout")
