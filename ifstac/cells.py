"""Cell netlists from the kit's sg13g2_stdcell.spice: ports, transistors, pin roles."""
from __future__ import annotations

from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from .errors import InputError, KitError
from .units import parse_spice

# Pin roles by the kit's pin names (IHP follows the usual standard-cell naming).
ROLES = {
    "CLK": "clock", "D": "data", "RESET_B": "reset", "SET_B": "set",
    "SCD": "scan_data", "SCE": "scan_enable", "GATE_N": "gate", "GATE": "enable",
    "Q": "output", "Q_N": "output", "GCLK": "output",
    "VDD": "power", "VSS": "ground",
}
# Pins whose edge captures data: their changes are applied last in a transition.
CLOCK_ROLES = ("clock", "gate")


@dataclass(frozen=True)
class Mos:
    name: str
    d: str
    g: str
    s: str
    b: str
    model: str
    params: dict = field(hash=False, compare=False)

    @property
    def is_pmos(self) -> bool:
        return "pmos" in self.model

    @property
    def w(self) -> float:
        return parse_spice(self.params["w"])

    @property
    def l(self) -> float:
        return parse_spice(self.params["l"])


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple[str, ...]
    mos: tuple[Mos, ...]
    text: str                                 # the subckt as in the kit (or the extracted view's)
    subckt: str = ""                          # its .subckt name in decks when not the kit's (view)
    view: str = "schematic"                   # 'schematic' (the kit's netlist) or 'extracted'

    @property
    def deck_name(self) -> str:
        """The subckt a deck instantiates: the kit's own, or the view's copy (<cell>_ext)."""
        return self.subckt or self.name

    @property
    def deck_text(self) -> str:
        """What a deck must hold besides the kit's library: the view's subckt, or nothing."""
        return self.text if self.subckt else ""

    @property
    def signal_ports(self) -> list[str]:
        return [p for p in self.ports if ROLES.get(p) not in ("power", "ground")]

    def role(self, pin: str) -> str:
        return ROLES.get(pin, "input")

    @property
    def nets(self) -> list[str]:
        seen = []
        for m in self.mos:
            for n in (m.d, m.g, m.s):
                if n not in seen:
                    seen.append(n)
        return seen

    @property
    def internal_nets(self) -> list[str]:
        return [n for n in self.nets if n not in self.ports]

    @property
    def power(self) -> str:
        return next(p for p in self.ports if ROLES.get(p) == "power")

    @property
    def ground(self) -> str:
        return next(p for p in self.ports if ROLES.get(p) == "ground")


def exposed(cell: Cell, nodes: list[str], name: str, keep: set[str] | None = None,
            tie: tuple[str, ...] = ()) -> str:
    """A run-time copy of the subckt with internal `nodes` added as ports, so that a
    deck can drive them with a source (the kit file itself is never changed).
    keep: for a DC deck, the transistors to keep (structure.dc_relevant); the others and every
    capacitor (open at DC) are left out, and each port in `tie` (one that nothing kept touches
    and nothing drives) is tied to ground through 1 Tohm, so that it is not a floating node."""
    lines = cell.text.splitlines()
    head = lines[0].split()
    if head[0].lower() != ".subckt":
        raise KitError(f"{cell.name}: subckt text does not start with .subckt")
    bad = [n for n in nodes if n not in cell.internal_nets]
    if bad:
        raise KitError(f"{cell.name}: {bad} are not internal nets")
    body = lines[1:]
    if keep is not None:
        body, drop = [], False
        for line in lines[1:]:
            tok = line.split()[:1]
            if not tok or tok[0].startswith("*"):
                body.append(line)
            elif tok[0].startswith("+"):
                if not drop:
                    body.append(line)
            elif tok[0].startswith("."):
                body += [f"R_ifstac_tie_{p} {p} {cell.ground} 1e12" for p in tie if tok[0].lower() == ".ends"]
                body.append(line)
                drop = False
            else:
                drop = tok[0] not in keep
                if not drop:
                    body.append(line)
    return "\n".join([" ".join([head[0], name] + head[2:] + list(nodes))] + body) + "\n"


def read_subckts(text: str, source: str = "<netlist>") -> dict[str, Cell]:
    cells = {}
    lines = text.splitlines()
    cur = None
    for n, line in enumerate(lines, 1):
        s = line.strip()
        low = s.lower()
        if low.startswith(".subckt"):
            parts = s.split()
            if len(parts) < 2:
                raise KitError(f"{source}:{n}: .subckt without a name")
            cur = (parts[1], tuple(parts[2:]), [], [line])
        elif low.startswith(".ends"):
            if cur is None:
                raise KitError(f"{source}:{n}: .ends without .subckt")
            cur[3].append(line)
            cells[cur[0]] = Cell(cur[0], cur[1], tuple(cur[2]), "\n".join(cur[3]) + "\n")
            cur = None
        elif cur is not None:
            cur[3].append(line)
            if s and s[0] in "Xx" and ("nmos" in low or "pmos" in low):
                tok = s.split()
                params = dict(t.split("=", 1) for t in tok[6:] if "=" in t)
                cur[2].append(Mos(tok[0], tok[1], tok[2], tok[3], tok[4], tok[5], params))
    return cells


@lru_cache(maxsize=4)
def _library(path: str) -> dict[str, Cell]:
    return read_subckts(Path(path).read_text(errors="replace"), path)


def load_cell(kit, name: str, view=None) -> Cell:
    """The cell's netlist in `view` (an ifstac.views.View; None: the kit's schematic)."""
    cells = _library(str(kit.cell_spice))
    if name not in cells:
        raise InputError(f"unknown cell {name!r}: not a subckt of {kit.cell_spice}")
    if view is not None and view.extracted:
        return view.cell(kit, name)
    return cells[name]


def all_cell_names(kit) -> list[str]:
    return sorted(_library(str(kit.cell_spice)))
