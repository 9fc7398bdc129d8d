"""Netlist views: the kit's schematic netlist, or Magic's extraction of the kit's layout.

A `View` is passed from the command line to wherever cell netlists are loaded
(`cells.load_cell`); model files and Liberty files are named by it, so schematic and
extracted results never mix: ``<cell>_<corner>.csm.json`` / ``<cell>_<corner>_ext.csm.json``,
``ifstac_<corner>.lib`` / ``ifstac_<corner>_extracted.lib``.  Decks differ anyway (the
extracted subckt is written into each deck), so the run cache keeps them apart too.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from .errors import InputError

VIEWS = ("schematic", "extracted")


@dataclass(frozen=True)
class View:
    name: str = "schematic"
    build: Path = Path("build")       # where extracted netlists are written (and cached)

    def __post_init__(self):
        if self.name not in VIEWS:
            raise InputError(f"--view {self.name!r}: expected one of {', '.join(VIEWS)}")

    @property
    def extracted(self) -> bool:
        return self.name == "extracted"

    @property
    def model_suffix(self) -> str:
        return "_ext" if self.extracted else ""

    @property
    def lib_suffix(self) -> str:
        return "_extracted" if self.extracted else ""

    def cell(self, kit, name: str):
        if not self.extracted:
            from .cells import load_cell
            return load_cell(kit, name)
        from .layout.extracted import extracted_cell
        return extracted_cell(kit, name, self.build)


SCHEMATIC = View()


def view_from_args(args) -> View:
    return View(getattr(args, "view", "schematic") or "schematic", Path(getattr(args, "build", "build")))
