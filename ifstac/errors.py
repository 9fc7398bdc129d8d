"""Ifstac's small error hierarchy; the CLI prints each as one line."""


class IfstacError(Exception):
    """Base: printed as one line by the CLI."""


class KitError(IfstacError):
    """The process kit (PDK_ROOT, PDK, a kit file or section) is missing or wrong."""


class SimulationError(IfstacError):
    """An ngspice run failed, timed out or did not converge; names the deck."""


class MeasureError(IfstacError):
    """A measurement could not be taken from a run's output; names the deck."""


class FitError(IfstacError):
    """A model table or fit could not be built."""


class LibertySyntaxError(IfstacError):
    """A Liberty file this project reads is malformed (file:line:col)."""


class InputError(IfstacError):
    """Bad user input: unknown cell, corner, option, malformed file."""


class LayoutError(IfstacError):
    """Magic could not extract a cell, or the extracted netlist is unusable; names the cell."""


class LvsError(LayoutError):
    """The extracted netlist of a cell does not match its schematic (netgen); names the cell."""
