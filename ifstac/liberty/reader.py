"""Liberty (.lib) reader: a lark LALR grammar, a generic group/attribute layer,
and a fast reader for the library header (units, thresholds, conditions).

Generic layer::

    lib = parse_liberty(text, "x.lib")          # -> Group(kind="library")
    cell = lib.find_group("cell", "sg13g2_dfrbp_1")
    for pin in cell.find_groups("pin"): ...

Header layer::

    hdr = read_header(path)                     # -> LibertyHeader, SI units
"""

from __future__ import annotations

import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path
from typing import Iterator, Mapping

from lark import Lark, Token, Transformer
from lark.exceptions import (
    UnexpectedCharacters,
    UnexpectedEOF,
    UnexpectedInput,
    UnexpectedToken,
)

from ifstac.errors import LibertySyntaxError

__all__ = [
    "Attr",
    "Group",
    "LibertyHeader",
    "OperatingConditions",
    "parse_liberty",
    "read_liberty",
    "read_header",
]

_GRAMMAR_PATH = Path(__file__).with_name("grammar.lark")


# --------------------------------------------------------------------------
# Generic objects
# --------------------------------------------------------------------------


@dataclass
class Attr:
    """A simple attribute (``name : value ;``, ``values`` is None) or a complex
    attribute (``name (a, b) ;``, ``value`` is None, ``values`` holds the
    arguments). Strings are unquoted; nothing is converted to numbers."""

    name: str
    value: str | None = None
    values: list[str] | None = None
    line: int = 0

    @property
    def is_complex(self) -> bool:
        return self.values is not None

    def floats(self) -> list[float]:
        """All numbers in the value(s), splitting quoted lists on commas and
        blanks: ``values ("1, 2", "3, 4")`` -> [1, 2, 3, 4]."""
        items = self.values if self.values is not None else [self.value or ""]
        out: list[float] = []
        for item in items:
            out.extend(float(x) for x in re.split(r"[,\s]+", item.strip()) if x)
        return out

    def rows(self) -> list[list[float]]:
        """One list of numbers per argument: ``values ("1, 2", "3, 4")`` ->
        [[1, 2], [3, 4]]; a simple attribute gives one row."""
        items = self.values if self.values is not None else [self.value or ""]
        return [
            [float(x) for x in re.split(r"[,\s]+", item.strip()) if x] for item in items
        ]


@dataclass
class Group:
    """``kind (args) { attrs... groups... }`` with the line of its head."""

    kind: str
    args: list[str] = field(default_factory=list)
    attrs: list[Attr] = field(default_factory=list)
    groups: list["Group"] = field(default_factory=list)
    line: int = 0
    filename: str = ""

    @property
    def name(self) -> str | None:
        """The first argument (the usual group name), or None."""
        return self.args[0] if self.args else None

    def get_attr(self, name: str) -> Attr | None:
        """The last attribute called ``name`` (Liberty: a later one wins)."""
        for a in reversed(self.attrs):
            if a.name == name:
                return a
        return None

    def get(self, name: str, default: str | None = None) -> str | None:
        """The value of simple attribute ``name``; for a complex attribute its
        arguments joined with ``,``. ``default`` if absent."""
        a = self.get_attr(name)
        if a is None:
            return default
        if a.values is not None:
            return ",".join(a.values)
        return a.value

    def get_all(self, name: str) -> list[Attr]:
        return [a for a in self.attrs if a.name == name]

    def has(self, name: str) -> bool:
        return self.get_attr(name) is not None

    def attr_float(self, name: str, default: float | None = None) -> float:
        """Simple attribute ``name`` as a float; ``default`` if absent (a
        LibertySyntaxError naming file and line if absent without default or
        not a number)."""
        a = self.get_attr(name)
        if a is None:
            if default is not None:
                return default
            raise LibertySyntaxError(
                f"{self.filename}:{self.line}: {self.kind} ({', '.join(self.args)}) "
                f"lacks attribute '{name}'"
            )
        try:
            return float(a.value if a.value is not None else ",".join(a.values or []))
        except ValueError:
            raise LibertySyntaxError(
                f"{self.filename}:{a.line}: attribute '{name}' is not a number: "
                f"{a.value!r}"
            ) from None

    def find_groups(self, kind: str, name: str | None = None) -> list["Group"]:
        """Direct subgroups of ``kind`` (and first argument ``name`` if given)."""
        return [
            g for g in self.groups if g.kind == kind and (name is None or g.name == name)
        ]

    def find_group(self, kind: str, name: str | None = None) -> "Group | None":
        """The first direct subgroup of ``kind`` (and ``name``), or None."""
        for g in self.groups:
            if g.kind == kind and (name is None or g.name == name):
                return g
        return None

    def walk(self) -> Iterator["Group"]:
        """This group and all groups below it, depth first."""
        yield self
        for g in self.groups:
            yield from g.walk()


# --------------------------------------------------------------------------
# Parser
# --------------------------------------------------------------------------

_TOKEN_WORDS = {
    "LPAR": "'('",
    "RPAR": "')'",
    "LBRACE": "'{'",
    "RBRACE": "'}'",
    "COLON": "':'",
    "SEMI": "';'",
    "COMMA": "','",
    "STRING": "a quoted string",
    "WORD": "a name/value",
    "$END": "end of file",
}


def _words(names) -> str:
    ws = sorted({_TOKEN_WORDS.get(n, n) for n in names})
    if not ws:
        return "something else"
    if len(ws) == 1:
        return ws[0]
    return ", ".join(ws[:-1]) + " or " + ws[-1]


def _shown(s: str) -> str:
    s = s.replace("\n", "\\n")
    return repr(s if len(s) <= 30 else s[:27] + "...")


class _Item:
    """A parsed statement with its start/end position and whether it ended
    with ``;`` or ``}`` (for the missing-``;`` check)."""

    __slots__ = ("obj", "line", "col", "end_line", "terminated")

    def __init__(self, obj, line, col, end_line, terminated):
        self.obj = obj
        self.line = line
        self.col = col
        self.end_line = end_line
        self.terminated = terminated


class _MissingSemicolon(Exception):
    def __init__(self, line: int, col: int, after: str):
        super().__init__(line, col, after)
        self.line, self.col, self.after = line, col, after


def _unquote(tok: Token) -> str:
    s = str(tok)
    if tok.type == "STRING":
        s = s[1:-1]
        if "\\" in s:
            s = re.sub(r"\\[ \t]*\r?\n", "", s)
            s = re.sub(r'\\(["\\])', r"\1", s)
    return s


class _ToObjects(Transformer):
    """Runs inside the LALR parser: builds Group/Attr, never a parse tree."""

    def start(self, children):
        return children[0].obj

    def arglist(self, children):
        return [_unquote(c) for c in children if c.type != "COMMA"]

    def simple_attr(self, c):
        name, _colon, value, semi = c
        attr = Attr(str(name), value=_unquote(value), line=name.line)
        end = semi if semi is not None else value
        return _Item(attr, name.line, name.column, end.end_line, semi is not None)

    def complex_attr(self, c):
        name, _lp, args, rpar, semi = c
        attr = Attr(str(name), values=args or [], line=name.line)
        end = semi if semi is not None else rpar
        return _Item(attr, name.line, name.column, end.end_line, semi is not None)

    def group(self, c):
        name, _lp, args, _rp, _lb, *body, rbrace = c
        g = Group(str(name), args or [], line=name.line)
        for i, item in enumerate(body):
            if not item.terminated:
                nxt = body[i + 1] if i + 1 < len(body) else None
                if nxt is not None and nxt.line == item.end_line:
                    raise _MissingSemicolon(nxt.line, nxt.col, item.obj.name)
            if isinstance(item.obj, Group):
                g.groups.append(item.obj)
            else:
                g.attrs.append(item.obj)
        return _Item(g, name.line, name.column, rbrace.end_line, True)


@lru_cache(maxsize=1)
def _parser() -> Lark:
    return Lark(
        _GRAMMAR_PATH.read_text(),
        parser="lalr",
        lexer="contextual",
        transformer=_ToObjects(),
        maybe_placeholders=True,
        propagate_positions=False,
    )


def _eof_pos(text: str) -> tuple[int, int]:
    line = text.count("\n") + 1
    col = len(text) - (text.rfind("\n") + 1) + 1
    return line, col


def _syntax_error(exc: UnexpectedInput, text: str, filename: str) -> LibertySyntaxError:
    if isinstance(exc, UnexpectedToken):
        tok = exc.token
        if tok.type == "$END":
            line, col = _eof_pos(text)
            found = "end of file"
        else:
            line, col = exc.line, exc.column
            found = _shown(str(tok))
        expected = _words(exc.accepts or exc.expected)
    elif isinstance(exc, UnexpectedCharacters):
        line, col = exc.line, exc.column
        ch = text[exc.pos_in_stream] if exc.pos_in_stream < len(text) else ""
        if ch == '"':
            found = "an unterminated quoted string"
        elif text.startswith("/*", exc.pos_in_stream):
            found = "an unterminated comment"
        else:
            found = _shown(ch)
        expected = _words(exc.allowed or ())
    elif isinstance(exc, UnexpectedEOF):
        line, col = _eof_pos(text)
        found = "end of file"
        expected = _words(exc.expected and [t.name for t in exc.expected] or ())
    else:  # pragma: no cover - future lark subclasses
        line, col = getattr(exc, "line", 0), getattr(exc, "column", 0)
        found, expected = "unexpected input", "valid Liberty"
    return LibertySyntaxError(f"{filename}:{line}:{col}: expected {expected}, found {found}")


def parse_liberty(text: str, filename: str = "<string>") -> Group:
    """Parse Liberty ``text`` into its top group (normally ``library``).

    Raises LibertySyntaxError with a one-line ``FILE:LINE:COL: expected ...``
    message on malformed input."""
    parser = _parser()
    try:
        top = parser.parse(text)
    except _MissingSemicolon as e:
        raise LibertySyntaxError(
            f"{filename}:{e.line}:{e.col}: expected ';' after attribute "
            f"'{e.after}' (or a line break)"
        ) from None
    except UnexpectedInput as e:
        raise _syntax_error(e, text, filename) from None
    for g in top.walk():
        g.filename = filename
    return top


def read_liberty(path: str | Path) -> Group:
    """Read and parse a whole Liberty file."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8", errors="replace")
    except OSError as e:
        raise LibertySyntaxError(f"{path}: cannot read Liberty file: {e.strerror}") from None
    return parse_liberty(text, str(path))


# --------------------------------------------------------------------------
# Units
# --------------------------------------------------------------------------

_PREFIX = {
    "": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6,
    "m": 1e-3, "k": 1e3, "M": 1e6, "G": 1e9,
}
_UNIT_RE = re.compile(r"^\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)?\s*([A-Za-z]*)\s*$")


def _unit_multiplier(text: str, base: str) -> float:
    """SI multiplier of a Liberty unit string: ``_unit_multiplier("1ns", "s")``
    -> 1e-9; ``("1kohm", "ohm")`` -> 1e3; ``("1pf", "f")`` -> 1e-12. The base
    unit is matched case-insensitively, the prefix case-sensitively except that
    a lone upper-case prefix other than M/G is accepted too (``1PF``)."""
    m = _UNIT_RE.match(text)
    if not m:
        raise ValueError(f"not a unit: {text!r}")
    number = float(m.group(1)) if m.group(1) else 1.0
    word = m.group(2)
    if not word.lower().endswith(base.lower()):
        raise ValueError(f"not a unit of {base}: {text!r}")
    prefix = word[: len(word) - len(base)]
    if prefix not in _PREFIX:
        if prefix.lower() in _PREFIX and prefix not in ("m", "M"):
            prefix = prefix.lower()
        else:
            raise ValueError(f"unknown prefix in unit {text!r}")
    return number * _PREFIX[prefix]


# --------------------------------------------------------------------------
# Header
# --------------------------------------------------------------------------


@dataclass(frozen=True)
class OperatingConditions:
    name: str
    process: float | None
    temperature: float | None  # deg C
    voltage: float | None  # V


@dataclass(frozen=True)
class LibertyHeader:
    """The library-level data of a Liberty file, in SI units.

    Thresholds are fractions of VDD (0..1); ``*_unit`` fields are the SI
    multiplier of one Liberty unit (time_unit "1ns" -> 1e-9)."""

    name: str
    input_threshold_rise: float
    input_threshold_fall: float
    output_threshold_rise: float
    output_threshold_fall: float
    slew_lower_rise: float
    slew_lower_fall: float
    slew_upper_rise: float
    slew_upper_fall: float
    slew_derate: float
    time_unit: float
    capacitance_unit: float
    voltage_unit: float
    current_unit: float
    leakage_power_unit: float | None
    pulling_resistance_unit: float
    nom_process: float | None
    nom_temperature: float | None
    nom_voltage: float | None
    operating_conditions: Mapping[str, OperatingConditions]
    default_operating_conditions: str | None
    source: str

    def thresholds(self) -> dict[str, float]:
        """The delay and slew thresholds (fractions) and the slew derate, by field name."""
        return {k: getattr(self, k) for k in THRESHOLD_FIELDS}


THRESHOLD_FIELDS = ("input_threshold_rise", "input_threshold_fall", "output_threshold_rise",
                    "output_threshold_fall", "slew_lower_rise", "slew_lower_fall", "slew_upper_rise",
                    "slew_upper_fall", "slew_derate")


_THRESHOLDS = {
    "input_threshold_rise": "input_threshold_pct_rise",
    "input_threshold_fall": "input_threshold_pct_fall",
    "output_threshold_rise": "output_threshold_pct_rise",
    "output_threshold_fall": "output_threshold_pct_fall",
    "slew_lower_rise": "slew_lower_threshold_pct_rise",
    "slew_lower_fall": "slew_lower_threshold_pct_fall",
    "slew_upper_rise": "slew_upper_threshold_pct_rise",
    "slew_upper_fall": "slew_upper_threshold_pct_fall",
}

# (field, attribute, SI base unit, Liberty default or None if required)
_UNITS = [
    ("time_unit", "time_unit", "s", "1ns"),
    ("voltage_unit", "voltage_unit", "V", "1V"),
    ("current_unit", "current_unit", "A", "1mA"),
    ("pulling_resistance_unit", "pulling_resistance_unit", "ohm", "1kohm"),
    ("leakage_power_unit", "leakage_power_unit", "W", None),
]

_CELL_RE = re.compile(r"^\s*cell\s*\(")


def _header_text(path: Path) -> str:
    """The file's text up to (not including) the line of the first ``cell (``
    group, closed with ``}``; line numbers are those of the file."""
    lines: list[str] = []
    in_comment = False
    with path.open(encoding="utf-8", errors="replace") as f:
        for line in f:
            if not in_comment and _CELL_RE.match(line):
                break
            # track /* ... */ so a commented-out "cell (" does not cut early
            pos = 0
            while True:
                if in_comment:
                    end = line.find("*/", pos)
                    if end < 0:
                        break
                    in_comment, pos = False, end + 2
                else:
                    start = line.find("/*", pos)
                    if start < 0:
                        break
                    in_comment, pos = True, start + 2
            lines.append(line)
        else:
            return "".join(lines)  # no cell: the file is complete as it is
    text = "".join(lines)
    if not text.endswith("\n"):
        text += "\n"
    return text + "}\n"


def read_header(path: str | Path) -> LibertyHeader:
    """Read only the library header of Liberty file ``path``.

    A missing threshold attribute, a missing ``capacitive_load_unit`` or an
    unreadable unit is a LibertySyntaxError naming the file."""
    path = Path(path)
    try:
        text = _header_text(path)
    except OSError as e:
        raise LibertySyntaxError(f"{path}: cannot read Liberty file: {e.strerror}") from None
    lib = parse_liberty(text, str(path))
    where = f"{path}:{lib.line}"
    if lib.kind != "library":
        raise LibertySyntaxError(f"{where}: expected a library group, found '{lib.kind}'")

    def required(attr: str) -> float:
        if not lib.has(attr):
            raise LibertySyntaxError(
                f"{where}: library '{lib.name}' lacks required attribute '{attr}'"
            )
        return lib.attr_float(attr)

    def optional(attr: str) -> float | None:
        return lib.attr_float(attr) if lib.has(attr) else None

    kw: dict = {}
    for fld, attr in _THRESHOLDS.items():
        pct = required(attr)
        if not 0.0 <= pct <= 100.0:
            raise LibertySyntaxError(f"{where}: '{attr}' is {pct:g}, not a percentage")
        kw[fld] = pct / 100.0
    kw["slew_derate"] = lib.attr_float("slew_derate_from_library", 1.0)

    for fld, attr, base, default in _UNITS:
        a = lib.get_attr(attr)
        if a is None:
            kw[fld] = _unit_multiplier(default, base) if default else None
            continue
        try:
            kw[fld] = _unit_multiplier(lib.get(attr) or "", base)
        except ValueError as e:
            raise LibertySyntaxError(f"{path}:{a.line}: {attr}: {e}") from None

    cap = lib.get_attr("capacitive_load_unit")
    if cap is None:
        raise LibertySyntaxError(
            f"{where}: library '{lib.name}' lacks required attribute 'capacitive_load_unit'"
        )
    try:
        if cap.values is not None and len(cap.values) == 2:
            kw["capacitance_unit"] = float(cap.values[0]) * _unit_multiplier(cap.values[1], "f")
        else:
            raise ValueError("expected (number, unit)")
    except ValueError as e:
        raise LibertySyntaxError(
            f"{path}:{cap.line}: capacitive_load_unit: {e}"
        ) from None

    conds = {}
    for g in lib.find_groups("operating_conditions"):
        oc_name = g.name or ""
        conds[oc_name] = OperatingConditions(
            oc_name,
            g.attr_float("process") if g.has("process") else None,
            g.attr_float("temperature") if g.has("temperature") else None,
            g.attr_float("voltage") if g.has("voltage") else None,
        )

    return LibertyHeader(
        name=lib.name or "",
        nom_process=optional("nom_process"),
        nom_temperature=optional("nom_temperature"),
        nom_voltage=optional("nom_voltage"),
        operating_conditions=conds,
        default_operating_conditions=lib.get("default_operating_conditions"),
        source=str(path),
        **kw,
    )
