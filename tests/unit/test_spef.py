"""ifstac/spef.py: the pi wires written as SPEF and read back."""
import pytest

from ifstac.errors import InputError
from ifstac.spef import Conn, pi_net, read_spef, write_spef

REL = 1e-5          # numbers are printed with 6 significant digits

DRV = Conn("ff0:Q", "O", "sg13g2_dfrbp_1")


def _nets():
    one = pi_net("q0", DRV, [Conn("u1:A", "I", "sg13g2_inv_1")], 5e-15, 500.0, 10e-15)
    three = pi_net("qa", Conn("ffa:Q", "O", "sg13g2_dfrbp_1"),
                   [Conn("u1:A", "I", "sg13g2_inv_1"), Conn("u2:A", "I", "sg13g2_inv_1"),
                    Conn("u5:A1", "I", "sg13g2_mux2_1")], 2.2e-15, 1234.5, 4.4e-15)
    port = pi_net("q3", Conn("ff3:Q", "O", "sg13g2_dfrbp_1"), [Conn("dout", "O")], 1e-15, 200.0, 3e-15)
    return [one, three, port]


def test_pi_topology_one_and_several_loads():
    one, three, port = _nets()
    # one load: the far end is the receiver's pin
    assert one.caps == [("ff0:Q", 5e-15), ("u1:A", 10e-15)] and one.res == [("ff0:Q", "u1:A", 500.0)]
    # several: one shared far node, each receiver on it by 0 ohm (as the SPICE deck's far_<net>)
    assert three.caps == [("ffa:Q", 2.2e-15), ("qa:1", 4.4e-15)]
    assert three.res == [("ffa:Q", "qa:1", 1234.5), ("qa:1", "u1:A", 0.0), ("qa:1", "u2:A", 0.0),
                         ("qa:1", "u5:A1", 0.0)]
    assert port.total == pytest.approx(4e-15)
    lumped = pi_net("n", DRV, [Conn("u1:A", "I"), Conn("u2:A", "I")], 3e-15, 0.0, 0.0)
    assert lumped.caps == [("ff0:Q", 3e-15)] and [r for *_, r in lumped.res] == [0.0, 0.0]


def test_write_then_read_back():
    nets = _nets()
    text = write_spef("pipe4", nets, version="0.1.0")
    assert text == write_spef("pipe4", nets, version="0.1.0")           # same nets, same bytes
    sp = read_spef(text, "w.spef")
    for key in ("SPEF", "DESIGN", "DATE", "VENDOR", "PROGRAM", "VERSION", "DESIGN_FLOW", "DIVIDER",
                "DELIMITER", "BUS_DELIMITER", "T_UNIT", "C_UNIT", "R_UNIT", "L_UNIT"):
        assert key in sp.header, key
    assert sp.header["DESIGN"] == '"pipe4"' and sp.header["C_UNIT"] == "1 FF"
    assert "PIN_CAP NONE" in sp.header["DESIGN_FLOW"]
    assert sp.ports == {"dout": "O"}
    assert list(sp.nets) == ["q0", "qa", "q3"]
    for n in nets:
        total, got = sp.nets[n.name]
        assert total == pytest.approx(n.total, rel=REL)
        assert got.conns == n.conns
        assert [a for a, _ in got.caps] == [a for a, _ in n.caps]
        assert [c for _, c in got.caps] == pytest.approx([c for _, c in n.caps], rel=REL)
        assert [(a, b) for a, b, _ in got.res] == [(a, b) for a, b, _ in n.res]
        assert [r for *_, r in got.res] == pytest.approx([r for *_, r in n.res], rel=REL)
    assert "*I ffa:Q O *D sg13g2_dfrbp_1" in text and "*P dout O" in text


def test_names_escaped_and_units_scaled():
    n = pi_net("a.b", Conn("u[1]:Y", "O"), [Conn("u2:A", "I")], 1e-15, 1.0, 1e-15)
    text = write_spef("m", [n])
    assert "*D_NET a\\.b " in text and "u\\[1\\]:Y" in text
    assert read_spef(text).nets["a.b"][1].res[0][0] == "u[1]:Y"
    # a file in PF and KOHM reads to the same SI values
    alt = text.replace("*C_UNIT 1 FF", "*C_UNIT 1 PF").replace("*R_UNIT 1 OHM", "*R_UNIT 1 KOHM")
    got = read_spef(alt).nets["a.b"][1]
    assert got.caps[0][1] == pytest.approx(1e-12) and got.res[0][2] == pytest.approx(1e3)


def test_bad_spef_names_file_and_line():
    text = write_spef("m", _nets()[:1]).replace("*CAP\n1 ff0:Q 5", "*CAP\n1 ff0:Q five")
    with pytest.raises(InputError, match=r"w\.spef:\d+: expected a number"):
        read_spef(text, "w.spef")
