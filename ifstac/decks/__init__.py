"""Deck templates (real .sp files) and their renderer.

Placeholders are written ``@{name}``: SPICE braces and the control language's
``$`` stay untouched.  A template left with an unfilled placeholder is an error.
"""
from __future__ import annotations

import re
from pathlib import Path

from ..errors import IfstacError

HERE = Path(__file__).parent
_PH = re.compile(r"@\{(\w+)\}")


def template(name: str) -> str:
    return (HERE / name).read_text()


def render(name: str, **values) -> str:
    text = template(name)
    missing = sorted({m for m in _PH.findall(text) if m not in values})
    if missing:
        raise IfstacError(f"deck template {name}: no value for {', '.join(missing)}")
    return _PH.sub(lambda m: str(values[m.group(1)]), text)
