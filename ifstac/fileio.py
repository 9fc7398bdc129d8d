"""Small shared helpers for the commands: --cells lists and atomic writes."""
from __future__ import annotations

import os
from pathlib import Path

from .errors import InputError


def cell_list(text: str | None, default: list[str]) -> list[str]:
    """A comma-separated --cells value, blanks dropped; `default` when absent."""
    if text is None:
        return default
    cells = [c.strip() for c in text.split(",") if c.strip()]
    if not cells:
        raise InputError("--cells: expected one or more cell names")
    return cells


def write_atomic(path: Path, text: str) -> None:
    """Write to a temporary file beside `path`, then rename: never a half-written file."""
    path = Path(path)
    tmp = path.with_name(path.name + ".tmp")
    try:
        tmp.write_text(text)
        os.replace(tmp, path)
    except OSError as e:
        tmp.unlink(missing_ok=True)
        raise InputError(f"{path}: cannot write it ({e.strerror or e}); expected a file in a folder that exists "
                         "and can be written") from None
