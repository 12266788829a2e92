"""Supply power at every code: the power deck with its loop widened from codes 0, 16 and 31 to all 32.
Run under signoff as python3 -m tavdcc.run power_codes.
"""
import re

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


def sweep(folder, header, netlist, pdk_root):
    """One ngspice run of the widened deck; its figures, every code's power among them."""
    spiceinit(folder, pdk_root)
    path = deck("power", [header, netlist], folder)
    path.write_text("\n".join(every_code(path.read_text().splitlines())) + "\n")
    results = figures(simulate(path, folder))
    powers(results)
    return results
