"""The process kit: paths under $PDK_ROOT/$PDK, model corners, shipped Liberty headers.

Nothing here is typed in per corner: the model sections are read from
cornerMOSlv.lib, and each corner's voltage and temperature from the
`operating_conditions` of the shipped Liberty file of that corner.
"""
from __future__ import annotations

import math
import os
import re
import subprocess
import tempfile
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
    tscale: float = 1.0  # every bench time (steps, windows, ramps, integration horizons) is multiplied
                         # by this: 1 at the shipped corners; a power of two at a slow custom corner
                         # (see Kit.time_scale)

    @property
    def spec(self) -> str:
        """What --corner takes to name this corner again (a custom corner's name is not a spec)."""
        if not self.custom:
            return self.name
        v = f"{self.voltage:.3f}".rstrip("0")
        return f"{self.section[4:]}:{v + '0' if v.endswith('.') or len(v.split('.')[1]) < 2 else v}V:{self.temperature:g}C"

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
        vtxt = f"{volts:.3f}"
        vtxt = vtxt[:-1] if vtxt.endswith("0") else vtxt        # 0.90 V -> 0p90V, 0.605 V -> 0p605V
        name = f"{section[4:]}_{vtxt}V_{temp:g}C".replace(".", "p").replace("-", "m")
        ts = self.time_scale(section, volts, temp, near)
        return Corner(name=name, liberty=near.liberty, section=section, voltage=volts, temperature=temp,
                      custom=True, tscale=ts)

    def time_scale(self, section: str, volts: float, temp: float, near: "Corner") -> float:
        """How much longer every bench time must be at a custom corner than at the shipped
        corner `near`: the ratio r of an sg13g2_inv_1's fanout-of-one delay there to its delay
        at `near` (both by ngspice, `decks/timescale.sp`), as a power of two, 1 while r <= 2
        (the shipped benches hold at every shipped corner, whose delays differ by 2x), else
        2**ceil(log2(r / 2)).  Measured: 28 ps at typ; 0.30 ns at 0.60 V (tscale 8),
        2.6 ns at 0.45 V (64)."""
        r = _fo1_delay(self, section, volts, temp) / _fo1_delay(self, near.section, near.voltage, near.temperature)
        return 1.0 if r <= 2 else float(2 ** math.ceil(math.log2(r / 2)))


def reference_step(kit: "Kit", corner: "Corner", step: float = 2e-12) -> float:
    """The print step of a direct reference run (validation, the per-arc Liberty check), as a
    time at a shipped corner (direct_deck scales it by the corner's tscale).  At corners
    faster than typ it shrinks with the inverter delay (`decks/timescale.sp`), to the power of
    two at or below the ratio: at fast (0.68x typ) 2 ps left an 11 ps slew 1.1% off its
    converged value (1 ps: 0.2%)."""
    r = delay_ratio(kit, corner)
    return step if r >= 1 else step * 2.0 ** math.floor(math.log2(r))


def delay_ratio(kit: "Kit", corner: "Corner") -> float:
    """sg13g2_inv_1's fanout-of-one delay at the corner over its delay at typ (`decks/timescale.sp`):
    1.52 at slow, 0.68 at fast."""
    return _fo1_delay(kit, corner.section, corner.voltage, corner.temperature) / _fo1_delay(kit, "mos_tt", 1.2, 25.0)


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


_FO1: dict = {}


# ngspice prints each .measure as "d                   =  2.84361e-11" (a failed one as
# "d = failed" or not at all).
def _fo1_delay(kit: "Kit", section: str, volts: float, temp: float) -> float:
    """The fanout-of-one delay (s) of sg13g2_inv_1 in a chain of five at a corner (memoised)."""
    key = (section, round(volts, 6), float(temp))
    if key in _FO1:
        return _FO1[key]
    from .decks import render
    text = render("timescale.sp", corner_lib=kit.corner_lib, section=section, cell_spice=kit.cell_spice,
                  temp=f"{temp:g}", vdd=f"{volts:g}", half=f"{volts / 2:g}")
    with tempfile.TemporaryDirectory(prefix="ifstac-ts-") as tmp:
        shutil.copy(kit.spiceinit, Path(tmp) / ".spiceinit")
        (Path(tmp) / "deck.sp").write_text(text)
        r = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp, env=kit.env(), capture_output=True, text=True,
                           timeout=300)
        (Path(tmp) / "ngspice.log").write_text(r.stdout + r.stderr)
        m = re.search(r"^d\s*=\s*([-+0-9.eE]+)", r.stdout, re.M)
        if r.returncode != 0 or m is None or float(m.group(1)) <= 0:
            keep = Path(tempfile.mkdtemp(prefix="ifstac-ts-failed-"))
            shutil.copy(Path(tmp) / "deck.sp", keep / "deck.sp")
            shutil.copy(Path(tmp) / "ngspice.log", keep / "ngspice.log")
            raise KitError(f"{keep / 'deck.sp'}: no inverter delay at {section} {volts:g} V {temp:g} C "
                           f"(ngspice log beside it)")
    _FO1[key] = float(m.group(1))
    return _FO1[key]
