"""Supply power at every code: the power deck with its loop widened from codes 0, 16 and 31 to all 32.

    python3 -m tavdcc.power     under signoff, one ngspice run of 32 ramps
"""
import os
import re
import sys
from pathlib import Path

from .figures import print_figures
from .run import CODES, deck, figures, simulate, spiceinit
from .spectrum import MeasurementError

LOOP = re.compile(r"^(\s*foreach code)(\s+\d+)+\s*$")


def every_code(lines):
    """The power deck's lines with its one loop over codes running over every code."""
    found = [index for index, line in enumerate(lines) if LOOP.match(line)]
    if len(found) != 1:
        raise MeasurementError(f"the power deck has {len(found)} loops over codes, not one")
    widened = list(lines)
    widened[found[0]] = LOOP.match(lines[found[0]]).group(1) + " " + " ".join(str(code) for code in CODES)
    return widened


def powers(results):
    """Power in mW at each code, from the figures power_codeN_mw; every code must be there."""
    missing = [code for code in CODES if f"power_code{code}_mw" not in results]
    if missing:
        raise MeasurementError(f"no power at codes {missing}")
    return {code: results[f"power_code{code}_mw"] for code in CODES}


def main():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    try:
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise MeasurementError(f"not set: {' '.join(missing)}")
        folder = Path(os.environ["SIGNOFF_DIR"])
        spiceinit(folder, os.environ.get("PDK_ROOT", "/opt/pdk"))
        path = deck("power", [Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])], folder)
        path.write_text("\n".join(every_code(path.read_text().splitlines())) + "\n")
        results = figures(simulate(path, folder))
        powers(results)
    except (MeasurementError, OSError, ValueError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1
    print_figures(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
