"""Liberty writer: groups and attributes printed in the order they were built, with
fixed number formatting, so that the same input writes the same file byte for byte."""
from __future__ import annotations

from .reader import Attr, Group


def num(x: float, digits: int = 6) -> str:
    s = f"{x:.{digits}g}"
    return "0" if s in ("-0", "0") else s


def q(s: str) -> str:
    return '"' + s.replace('"', '\\"') + '"'


def simple(name: str, value) -> Attr:
    return Attr(name, value if isinstance(value, str) else num(value))


def quoted(name: str, value: str) -> Attr:
    return Attr(name, q(value))


def complex_(name: str, *values: str) -> Attr:
    return Attr(name, None, list(values))


def row(values) -> str:
    return q(", ".join(num(v) for v in values))


def write(g: Group, indent: int = 0) -> str:
    pad = "  " * indent
    out = [f"{pad}{g.kind} ({', '.join(g.args)}) {{"]
    for a in g.attrs:
        if a.values is None:
            out.append(f"{pad}  {a.name} : {a.value};")
        elif len(a.values) > 1 and a.name == "values":
            out.append(f"{pad}  {a.name} ( \\")
            out += [f"{pad}    {v}{', ' if i < len(a.values) - 1 else ' '}\\" for i, v in enumerate(a.values)]
            out.append(f"{pad}  );")
        else:
            out.append(f"{pad}  {a.name} ({', '.join(a.values)});")
    for sub in g.groups:
        out.append(write(sub, indent + 1))
    out.append(f"{pad}}}")
    return "\n".join(out)
