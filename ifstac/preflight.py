"""What a test run needs on the machine, checked before any test: `python3 -m ifstac.preflight`.

Prints one line and exits 1 when the kit (under $PDK_ROOT), ngspice, Magic, netgen, OpenSTA
(`sta`), Yosys, Icarus Verilog, a C compiler (`cc`, for the CSM integrator's
kernel) or `patch` (the tests apply their planted faults with it) is missing, so that CI fails at once with a
reason instead of passing with no test run.
"""
from __future__ import annotations

import shutil
import sys

from .errors import KitError

TOOLS = ("ngspice", "sta", "yosys", "iverilog", "vvp", "cc", "magic", "netgen",    # cc: the CSM kernel
         "patch")                                                                  # the tests' planted faults


def preflight() -> None:
    """Raise KitError naming the first missing piece."""
    from .kit import Kit
    Kit()                                   # PDK_ROOT, the kit's files, ngspice
    for t in TOOLS:
        if shutil.which(t) is None:
            raise KitError(f"{t} not found on PATH (the tests run it)")


def main() -> int:
    try:
        preflight()
    except KitError as e:
        sys.stderr.write(f"ifstac preflight: {e}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
