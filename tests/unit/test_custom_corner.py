"""Custom corners SECTION:VOLTS:TEMP: section checked against cornerMOSlv.lib, header from the
nearest shipped file of the same process, malformed text one clear error."""
import pytest

from ifstac.errors import InputError


def test_custom_corner(kit):
    c = kit.corner("tt:0.90V:25C")
    assert (c.section, c.voltage, c.temperature, c.custom) == ("mos_tt", 0.9, 25.0, True)
    assert c.liberty == kit.corner("typ").liberty             # nearest tt file: 1.20 V, not 1.50 V
    assert kit.corner("tt:1.45V:25C").liberty == kit.corner("typ_1p50V").liberty
    s = kit.corner("ss:1.0V:125C")
    assert s.section == "mos_ss" and s.liberty == kit.corner("slow").liberty and s.name == "ss_1p00V_125C"
    assert c.header.thresholds() == kit.corner("typ").header.thresholds()


@pytest.mark.parametrize("bad,what", [("xx:1V:25C", "no section mos_xx"), ("tt:1V", "SECTION:VOLTS:TEMP"),
                                      ("tt:5V:25C", "0.3-2.0 V"), ("nosuch", "unknown corner")])
def test_bad_corner_is_one_line(kit, bad, what):
    with pytest.raises(InputError, match=what) as e:
        kit.corner(bad)
    assert "\n" not in str(e.value)


@pytest.mark.parametrize("spec", ["typ", "tt:0.70V:25C", "tt:0.605V:25C", "ss:1.35V:-40C"])
def test_spec_names_the_corner_again(kit, spec):
    # reports print `--corner {spec}`: the spec must parse back to the same corner
    c = kit.corner(spec)
    again = kit.corner(c.spec)
    assert (again.name, again.voltage, again.temperature, again.section) == (c.name, c.voltage, c.temperature,
                                                                             c.section)
    assert (c.spec == c.name) == (not c.custom)
