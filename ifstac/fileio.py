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


def temp_beside(path: Path) -> Path:
    """A temporary file's name beside `path`, of this process and thread alone."""
    import threading
    return path.with_name(f".{path.name}.{os.getpid()}.{threading.get_ident()}.tmp")


def write_atomic(path: Path, text: str) -> None:
    """Write to a temporary file beside `path`, then rename: never a half-written file (the
    temporary file is this process's and thread's own, so two writers never share one)."""
    path = Path(path)
    tmp = temp_beside(path)
    try:
        tmp.write_text(text)
        os.replace(tmp, path)
    except OSError as e:
        tmp.unlink(missing_ok=True)
        raise InputError(f"{path}: cannot write it ({e.strerror or e}); expected a file in a folder that exists "
                         "and can be written") from None
