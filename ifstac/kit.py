"""The process kit: paths under $PDK_ROOT/$PDK, model corners, shipped Liberty headers.

Nothing here is typed in per corner: the model sections are read from
cornerMOSlv.lib, and each corner's voltage and temperature from the
`operating_conditions` of the shipped Liberty file of that corner.
"""
from __future__ import annotations

import os
import re
import shutil
from dataclasses import dataclass
from functools import cached_property
from pathlib import Path

from .errors import KitError, InputError

# The shipped Liberty files are named sg13g2_stdcell_<kind>_<v>V_<t>C.lib; the
# kind names the process corner of the MOS models.  This is the one mapping
# that is a convention of the kit's file names, not a number.
_KIND_TO_PROCESS = {"typ": "tt", "slow": "ss", "fast": "ff"}


@dataclass(frozen=True)
class Corner:
    """One characterisation corner: model section, supply, temperature, header."""
    name: str            # e.g. 'typ', 'typ_1p50V'
    liberty: Path        # the shipped Liberty file (header and comparison target only)
    section: str         # cornerMOSlv.lib section, e.g. 'mos_tt'
    voltage: float       # V, from operating_conditions
    temperature: float   # deg C, from operating_conditions
    custom: bool = False # a corner no shipped file describes: VDD and temperature given by the user;
                         # `liberty` is then the nearest shipped file, read for its header only

    @cached_property
    def header(self):
        from .liberty.reader import read_header
        return read_header(self.liberty)


class Kit:
    """The IHP SG13G2 kit found from $PDK_ROOT and $PDK."""

    def __init__(self, pdk_root: str | None = None, pdk: str | None = None):
        root = pdk_root or os.environ.get("PDK_ROOT")
        if not root:
            raise KitError("PDK_ROOT is not set: point it at the folder holding ihp-sg13g2")
        pdk = pdk or os.environ.get("IFSTAC_PDK") or "ihp-sg13g2"
        self.pdk = pdk
        self.root = Path(root) / pdk
        if not self.root.is_dir():
            raise KitError(f"kit not found: {self.root} (PDK_ROOT={root}, PDK={pdk})")
        for p in (self.spiceinit, self.corner_lib, self.cell_spice, self.cell_verilog, self.udp_verilog):
            if not p.is_file():
                raise KitError(f"kit file missing: {p}")
        if shutil.which("ngspice") is None:
            raise KitError("ngspice not found on PATH")

    # kit files (read in place; run-time copies are made outside the repo)
    @property
    def ngspice_dir(self) -> Path:
        return self.root / "libs.tech" / "ngspice"

    @property
    def spiceinit(self) -> Path:
        return self.ngspice_dir / ".spiceinit"

    @property
    def corner_lib(self) -> Path:
        return self.ngspice_dir / "models" / "cornerMOSlv.lib"

    @property
    def stdcell(self) -> Path:
        return self.root / "libs.ref" / "sg13g2_stdcell"

    @property
    def cell_spice(self) -> Path:
        return self.stdcell / "spice" / "sg13g2_stdcell.spice"

    @property
    def cell_verilog(self) -> Path:
        return self.stdcell / "verilog" / "sg13g2_stdcell.v"

    @property
    def udp_verilog(self) -> Path:
        return self.stdcell / "verilog" / "sg13g2_udp.v"

    def env(self) -> dict[str, str]:
        """Environment for ngspice: the kit's .spiceinit reads $PDK_ROOT/$PDK."""
        e = dict(os.environ)
        e["PDK_ROOT"] = str(self.root.parent)
        e["PDK"] = self.pdk
        e["OMP_NUM_THREADS"] = "1"
        return e

    @cached_property
    def model_sections(self) -> list[str]:
        """The `.LIB name` sections of cornerMOSlv.lib."""
        text = self.corner_lib.read_text(errors="replace")
        return re.findall(r"^\s*\.lib\s+(\S+)", text, re.I | re.M)

    @cached_property
    def corner_files(self) -> dict[str, tuple[str, Path, str]]:
        """corner name (every alias) -> (its canonical name, Liberty file, model section),
        from the file names alone; headers are read only for the corner asked for."""
        libs = sorted((self.stdcell / "lib").glob("sg13g2_stdcell_*.lib"))
        found: dict[str, list[tuple[float, Path, str, str]]] = {}
        for lib in libs:
            m = re.match(r"sg13g2_stdcell_(\w+?)_(\d+p\d+)V_(m?\d+)C\.lib$", lib.name)
            if not m:
                continue
            kind, vtag, _ = m.groups()
            found.setdefault(kind, []).append((float(vtag.replace("p", ".")), lib, vtag, m.group(0)))
        out = {}
        for kind, items in found.items():
            proc = _KIND_TO_PROCESS.get(kind)
            section = f"mos_{proc}" if proc else None
            if section not in self.model_sections:
                raise KitError(f"{self.corner_lib}: no model section for Liberty corner {kind!r} (have {', '.join(self.model_sections)})")
            items.sort()
            for i, (_, lib, vtag, _) in enumerate(items):
                names = [f"{kind}_{vtag}V", lib.stem.replace("sg13g2_stdcell_", "")]
                if i == 0:
                    names.insert(0, kind)   # the kind alone names its lowest-voltage file
                for n in names:
                    out[n] = (names[0], lib, section)
        return out

    @cached_property
    def corners(self) -> dict[str, Corner]:
        return {n: self.corner(n) for n in self.corner_files}

    def corner_name(self, name: str) -> str:
        """The canonical name of a corner (an InputError if the kit has none such), without
        reading its Liberty header (a custom corner's name is its own)."""
        if ":" in name:
            return self.custom_corner(name).name
        try:
            return self.corner_files[name][0]
        except KeyError:
            choices = sorted({v[0] for v in self.corner_files.values()})
            raise InputError(f"unknown corner {name!r}: expected one of {', '.join(choices)}, "
                             f"or SECTION:VOLTS:TEMP such as tt:0.90V:25C") from None

    def corner(self, name: str) -> Corner:
        if ":" in name:
            return self.custom_corner(name)
        canon = self.corner_name(name)
        _, lib, section = self.corner_files[name]
        if canon not in self._parsed:
            self._parsed[canon] = _corner_from(canon, lib, section)
        return self._parsed[canon]

    @cached_property
    def _parsed(self) -> dict[str, Corner]:
        return {}

    def custom_corner(self, text: str) -> Corner:
        """`tt:0.90V:25C`: the cornerMOSlv section (mos_tt), VDD and temperature.  The header
        (units, thresholds in % of VDD, templates) comes from the shipped file of the same
        process nearest in voltage, then in temperature."""
        m = _CUSTOM.match(text)
        if not m:
            raise InputError(f"--corner {text!r}: expected SECTION:VOLTS:TEMP, e.g. tt:0.90V:25C")
        sec, volts, temp = m.group(1), float(m.group(2)), float(m.group(3))
        section = sec if sec.startswith("mos_") else f"mos_{sec}"
        if section not in self.model_sections:
            have = ", ".join(s for s in self.model_sections if s.startswith("mos_"))
            raise InputError(f"--corner {text!r}: no section {section} in {self.corner_lib} (have {have})")
        if not 0.3 <= volts <= 2.0 or not -60 <= temp <= 175:
            raise InputError(f"--corner {text!r}: expected 0.3-2.0 V and -60..175 C")
        shipped = sorted({c.liberty: c for c in self.corners.values()}.values(),
                         key=lambda c: (c.section != section, abs(c.voltage - volts), abs(c.temperature - temp)))
        near = shipped[0]
        name = f"{section[4:]}_{volts:.2f}V_{temp:g}C".replace(".", "p").replace("-", "m")
        return Corner(name=name, liberty=near.liberty, section=section, voltage=volts, temperature=temp,
                      custom=True)


_CUSTOM = re.compile(r"^(\w+):(\d+(?:\.\d+)?)V:(-?\d+(?:\.\d+)?)C$", re.I)


def _corner_from(name: str, lib: Path, section: str) -> Corner:
    from .liberty.reader import read_header
    h = read_header(lib)
    oc = None
    if getattr(h, "default_operating_conditions", None):
        oc = h.operating_conditions.get(h.default_operating_conditions)
    if oc is None:
        if len(h.operating_conditions) != 1:
            raise KitError(f"{lib}: expected one operating_conditions group, found {len(h.operating_conditions)}")
        oc = next(iter(h.operating_conditions.values()))
    return Corner(name=name, liberty=lib, section=section, voltage=oc.voltage, temperature=oc.temperature)
