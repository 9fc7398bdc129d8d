"""Magic's extracted SPICE netlist: read (with `+` continuations), checked, renamed.

Magic writes, for one flat cell (``ext2spice lvs``)::

    .subckt sg13g2_inv_1 Y A VSS VDD
    X0 Y A VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u
    C0 Y VDD 0.17546f
    .ends

ports in the order of the layout's labels, internal nets named after a layout point
(``a_741_93#``), and a `$` comment where a net floats (``C2 a_32_246# VSS 0.11886f $
**FLOATING`` in the fill cells).  Only subcircuit instances (X: nets, then the model, then
``key=value`` parameters; MOS devices have four nets, the antenna diodes two) and
two-terminal capacitors (C) are expected; anything else is an error naming the cell and line.
"""
from __future__ import annotations

from dataclasses import dataclass

from ..errors import InputError, LayoutError
from ..units import parse_spice


@dataclass(frozen=True)
class Element:
    name: str
    nets: tuple[str, ...]
    rest: tuple[str, ...]       # model and parameters (X), value (C)

    @property
    def kind(self) -> str:
        return self.name[0].upper()

    def line(self, rename: dict[str, str]) -> str:
        return " ".join([self.name] + [rename.get(n, n) for n in self.nets] + list(self.rest))


@dataclass(frozen=True)
class Extracted:
    cell: str
    ports: tuple[str, ...]
    elements: tuple[Element, ...]

    @property
    def devices(self) -> list[Element]:
        return [e for e in self.elements if e.kind == "X"]

    @property
    def caps(self) -> list[Element]:
        return [e for e in self.elements if e.kind == "C"]

    @property
    def nets(self) -> list[str]:
        seen = dict.fromkeys(self.ports)
        for e in self.devices:
            seen.update(dict.fromkeys(e.nets))
        return list(seen)

    def total_cap(self) -> float:
        return sum(parse_spice(e.rest[0]) for e in self.caps)

    def subckt(self, name: str, ports: list[str], rename: dict[str, str], caps: bool = True) -> str:
        lines = [f".subckt {name} {' '.join(rename.get(p, p) for p in ports)}"]
        lines += [e.line(rename) for e in self.elements if caps or e.kind != "C"]
        return "\n".join(lines + [".ends"]) + "\n"


def _logical_lines(text: str) -> list[tuple[int, str]]:
    out: list[tuple[int, str]] = []
    for n, raw in enumerate(text.splitlines(), 1):
        s = raw.split(" $", 1)[0].strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not out:
                raise LayoutError(f"line {n}: continuation with nothing before it")
            out[-1] = (out[-1][0], out[-1][1] + " " + s[1:].strip())
        else:
            out.append((n, s))
    return out


def read_extracted(text: str, cell: str, source: str) -> Extracted:
    """The one `.subckt cell` of a Magic netlist."""
    ports, elements, inside, done = None, [], False, False
    for n, s in _logical_lines(text):
        tok = s.split()
        low = tok[0].lower()
        if low == ".subckt":
            if len(tok) < 2 or tok[1] != cell or inside:
                raise LayoutError(f"{cell}: {source}:{n}: unexpected {s[:60]!r}")
            ports, inside = tuple(tok[2:]), True
        elif low == ".ends":
            if not inside:
                raise LayoutError(f"{cell}: {source}:{n}: .ends without .subckt")
            inside, done = False, True
        elif low == ".end":
            continue
        elif not inside:
            raise LayoutError(f"{cell}: {source}:{n}: {s[:60]!r} outside the subckt")
        elif tok[0][0] in "Xx":
            k = next((i for i, t in enumerate(tok) if "=" in t), len(tok))
            if k < 4:
                raise LayoutError(f"{cell}: {source}:{n}: instance {tok[0]!r} without nets and a model")
            elements.append(Element(tok[0], tuple(tok[1:k - 1]), tuple(tok[k - 1:])))
        elif tok[0][0] in "Cc" and len(tok) == 4:
            try:
                parse_spice(tok[3])
            except InputError:
                raise LayoutError(f"{cell}: {source}:{n}: capacitor value {tok[3]!r}") from None
            elements.append(Element(tok[0], tuple(tok[1:3]), (tok[3],)))
        else:
            raise LayoutError(f"{cell}: {source}:{n}: element {tok[0]!r} is neither a MOS instance nor a capacitor")
    if not done or ports is None:
        raise LayoutError(f"{cell}: {source}: no complete .subckt {cell}")
    return Extracted(cell, ports, tuple(elements))
