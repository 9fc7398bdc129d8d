"""SPEF (IEEE 1481-1999) for the wires of `ifstac path`: a writer and a small reader.

Pure: nets in, text out (and back).  SI inside; the file's units are fixed here:

    *T_UNIT 1 PS   *C_UNIT 1 FF   *R_UNIT 1 OHM   *L_UNIT 1 HENRY

Names: divider ``/``, delimiter ``:`` (``inst:pin``; an internal node is
``net:N``), bus brackets ``[ ]``; no ``*NAME_MAP`` (the netlists' names are
short); a character other than a letter, digit or ``_`` is escaped with ``\\``.
A top-level port is named alone (``dout``) and listed in ``*PORTS``.

``*DESIGN_FLOW "MISSING_NETS" "NETLIST_TYPE_VERILOG" "PIN_CAP NONE"``: only the
nets given are written (not those driven by top-level inputs), and the
capacitances are the wire's alone; the reader of the file (OpenSTA
``read_spef`` without ``-pin_cap_included``) adds each pin's Liberty capacitance.

The same nets write the same bytes: ``*DATE`` is a fixed text, not the clock
(`DATE`), numbers are printed with 6 significant digits in a fixed order.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field

from .errors import InputError

DATE = "not recorded (deterministic output)"
T_UNIT, C_UNIT, R_UNIT = 1e-12, 1e-15, 1.0        # PS, FF, OHM
DIVIDER, DELIMITER = "/", ":"


@dataclass(frozen=True)
class Conn:
    """One connection of a net: ``inst:pin`` of a cell, or a top-level port (``cell`` empty)."""
    node: str          # "u1:A" or "dout"
    direction: str     # I, O or B (a port: the port's own direction)
    cell: str = ""

    @property
    def is_port(self) -> bool:
        return DELIMITER not in self.node


@dataclass
class Net:
    """A ``*D_NET``: connections, grounded capacitors (node, F), resistors (node, node, ohm)."""
    name: str
    conns: list[Conn]
    caps: list[tuple[str, float]] = field(default_factory=list)
    res: list[tuple[str, str, float]] = field(default_factory=list)

    @property
    def total(self) -> float:
        return sum(c for _, c in self.caps)


def pi_net(name: str, driver: Conn, loads: list[Conn], c1: float, r: float, c2: float) -> Net:
    """A pi wire on one net: C1 at the driver's pin, R to the far end, C2 at the far end,
    where every load sits.  One load: the far end is its pin.  Several: the far end is the
    internal node ``name:1`` and each load pin hangs on it by a 0 ohm resistor (the loads
    share one node, as in the path's SPICE deck).  r = 0 (a lumped C): C1 + C2 at the driver
    and a 0 ohm resistor to each load, so that every load is connected."""
    if not loads:
        raise ValueError(f"net {name}: a wire needs at least one load")
    drv = driver.node
    if r == 0:
        return Net(name, [driver] + loads, [(drv, c1 + c2)], [(drv, ld.node, 0.0) for ld in loads])
    if len(loads) == 1:
        far = loads[0].node
        return Net(name, [driver] + loads, [(drv, c1), (far, c2)], [(drv, far, r)])
    far = f"{name}{DELIMITER}1"
    res = [(drv, far, r)] + [(far, ld.node, 0.0) for ld in loads]
    return Net(name, [driver] + loads, [(drv, c1), (far, c2)], res)


def escape(name: str) -> str:
    """SPEF identifier: escape anything but letters, digits, '_' and the ':' of ``inst:pin``."""
    return re.sub(r"([^A-Za-z0-9_:])", r"\\\1", name)


def _num(x: float, unit: float) -> str:
    return f"{x / unit:.6g}"


def write_spef(design: str, nets: list[Net], *, program: str = "ifstac path", version: str = "",
               date: str = DATE) -> str:
    """The SPEF text of `nets` for top module `design`, in the order given."""
    ports = {}
    for n in nets:
        for c in n.conns:
            if c.is_port:
                ports[c.node] = c.direction
    out = ['*SPEF "IEEE 1481-1999"', f'*DESIGN "{design}"', f'*DATE "{date}"', '*VENDOR "Ifstac"',
           f'*PROGRAM "{program}"', f'*VERSION "{version}"',
           '*DESIGN_FLOW "MISSING_NETS" "NETLIST_TYPE_VERILOG" "PIN_CAP NONE"',
           f"*DIVIDER {DIVIDER}", f"*DELIMITER {DELIMITER}", "*BUS_DELIMITER [ ]",
           "*T_UNIT 1 PS", "*C_UNIT 1 FF", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY", ""]
    if ports:
        out += ["*PORTS"] + [f"{escape(p)} {d}" for p, d in ports.items()] + [""]
    for n in nets:
        out.append(f"*D_NET {escape(n.name)} {_num(n.total, C_UNIT)}")
        out.append("*CONN")
        for c in n.conns:
            if c.is_port:
                out.append(f"*P {escape(c.node)} {c.direction}")
            else:
                out.append(f"*I {escape(c.node)} {c.direction}" + (f" *D {c.cell}" if c.cell else ""))
        out.append("*CAP")
        out += [f"{i} {escape(node)} {_num(c, C_UNIT)}" for i, (node, c) in enumerate(n.caps, 1)]
        if n.res:
            out.append("*RES")
            out += [f"{i} {escape(a)} {escape(b)} {_num(r, R_UNIT)}" for i, (a, b, r) in enumerate(n.res, 1)]
        out += ["*END", ""]
    return "\n".join(out)


# --- reader (the subset write_spef writes, for checks and tests) ---------------------------
_SCALE = {"PS": 1e-12, "NS": 1e-9, "FF": 1e-15, "PF": 1e-12, "OHM": 1.0, "KOHM": 1e3, "HENRY": 1.0}


def _unescape(s: str) -> str:
    return re.sub(r"\\(.)", r"\1", s)


@dataclass
class Spef:
    header: dict              # keyword (without *) -> rest of its line
    ports: dict               # port -> direction
    nets: dict                # name -> (total C in F, Net)


def read_spef(text: str, source: str = "<spef>") -> Spef:
    """Parse the subset of SPEF that write_spef writes; a line it cannot read is an
    InputError naming `source` and the line."""
    header, ports, nets = {}, {}, {}
    scale = {"T": 1e-12, "C": 1e-12, "R": 1.0}        # SPEF defaults are not used by write_spef
    section, net, total = "", None, 0.0

    def bad(no, what):
        raise InputError(f"{source}:{no}: {what}")

    def num(no, s):
        try:
            return float(s)
        except ValueError:
            bad(no, f"expected a number, got {s!r}")

    for no, raw in enumerate(text.splitlines(), 1):
        line = raw.split("//")[0].strip()
        if not line:
            continue
        tok = line.split()
        kw = tok[0]
        if kw in ("*D_NET",):
            if len(tok) != 3:
                bad(no, "expected *D_NET name total_cap")
            net, total, section = Net(_unescape(tok[1]), []), num(no, tok[2]) * scale["C"], ""
        elif kw == "*END":
            if net is None:
                bad(no, "*END outside a *D_NET")
            nets[net.name] = (total, net)
            net, section = None, ""
        elif kw in ("*CONN", "*CAP", "*RES", "*PORTS"):
            section = kw
        elif kw in ("*P", "*I") and section == "*CONN" and net is not None:
            if len(tok) < 3 or tok[2] not in ("I", "O", "B"):
                bad(no, f"expected {kw} node I|O|B")
            cell = tok[4] if len(tok) >= 5 and tok[3] == "*D" else ""
            net.conns.append(Conn(_unescape(tok[1]), tok[2], cell))
        elif kw.endswith("_UNIT"):
            if len(tok) != 3 or tok[2].upper() not in _SCALE:
                bad(no, f"expected {kw} number unit")
            if kw[1] in scale:
                scale[kw[1]] = num(no, tok[1]) * _SCALE[tok[2].upper()]
            header[kw[1:]] = " ".join(tok[1:])
        elif kw.startswith("*") and not kw[1:].isdigit() and section != "*PORTS":
            header[kw[1:]] = line[len(kw):].strip()
        elif section == "*PORTS":
            if len(tok) != 2:
                bad(no, "expected a port and its direction")
            ports[_unescape(tok[0])] = tok[1]
        elif section == "*CAP" and net is not None:
            if len(tok) != 3:
                bad(no, "expected a grounded capacitor: id node value")
            net.caps.append((_unescape(tok[1]), num(no, tok[2]) * scale["C"]))
        elif section == "*RES" and net is not None:
            if len(tok) != 4:
                bad(no, "expected a resistor: id node node value")
            net.res.append((_unescape(tok[1]), _unescape(tok[2]), num(no, tok[3]) * scale["R"]))
        else:
            bad(no, f"unexpected {line[:40]!r}")
    if net is not None:
        bad(no, f"*D_NET {net.name} has no *END")
    return Spef(header, ports, nets)
