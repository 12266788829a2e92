"""Benches through the runner: device lists from the netlist, each corner's settled state, then the bench.

Newton's method from zero fails on the whole filter at some corners and codes,
and ngspice then falls back to a transient operating point that can end in a
wrong state and still report success. So a supply ramp (benches/startup.sp)
is simulated first at the same corner and sample, its final node voltages
become .nodeset lines, and the bench deck solves its operating point from
there. A run whose log shows the transient fallback, an abort or an error fails.

Decks never name a device of the core, because the extracted core draws each as
fingers under names of its own. The runner writes the lists that a deck loops over
(probes.inc) and the map from those names back to the schematic's (core_devices.txt).

The start-up runs at mid code unless a bench is given another (--code N moves the
bench deck's static code pins too). The tuning deck runs at codes 31, 0 and 16,
each from its own ramp, and the code sweep (codes) starts every code from its own
ramp in a folder of its own.
"""
import os
import re
import subprocess
import sys
from importlib import import_module
from pathlib import Path

import numpy as np

from . import codes
from .figures import print_figures
from .probes import control_lines, core_names, device_lines
from .spectrum import MeasurementError, read_value

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|-nan|inf|-inf)\s*$")
FAILED = ("Transient op started", "simulation(s) aborted", "Error", "error:", "DC solution failed",
          "Timestep too small", "timestep too small", "not available or has zero length", "no such vector",
          "no such variable")
# Settled means the last 10 us moved no node of the signal path by more than this
SETTLED_VOLTS = 2e-3
SETTLE_NODES = ("cm", "x1.x1.v1", "x1.x1.v2", "x1.x1.vg1", "x1.x1.vg2")
SETTLE_CHECK_S = 10e-6
# Bench nodes on the filter's pins, named so in every deck that starts from the settled state
PINS = ("iref", "cm")
# Deck name and the module that measures its files
MEASURES = {"tuning": "tuning", "thd": "thd", "dynamic_range": "dr", "function": "function"}
# Decks run before a bench's own, from the settled state; the bench's own deck then
# starts from zero with no .nodeset, since ngspice takes nodesets as the state at time zero under uic
BEFORE = {"function": "function_f0"}
# Decks run next to a bench's own, in turn after it, from the same files and from zero
BESIDE = {"function": ("function_late",)}
# Decks run after a bench's own, in turn, from the settled state
AFTER = {"function": ("function_forced", "function_forced_vss")}
# Decks of one input step each, from the settled state, for measures that choose their own steps
STEPS = {"dynamic_range": "dynamic_range_step"}
# Benches of the core alone, with no settled state of the filter
BLOCKS = ("conveyor",)
# Core instances of the whole-filter benches, whose devices the noise groups name
CORES = ("x1.x1.xa", "x1.x1.xb")
# Device lists that a deck loops over: core instances and schematic devices. The extracted core
# draws each device as fingers under names of its own, so a deck never names a device itself.
PROBES = {
    "conveyor": {
        "z_fingers": (("xdut",), ("xconveyor.xmcza", "xconveyor.xmccza", "xconveyor.xmczb", "xconveyor.xmcczb",
                                 "xconveyor.xmcopy_fold", "xconveyor.xmcascode_fold")),
    },
    "thd": {
        "headroom_nmos": (CORES, ("xconveyor.xmsense1", "xconveyor.xminput1", "xconveyor.xmsense2",
                                  "xconveyor.xminput2", "xconveyor.xmcza", "xconveyor.xmccza",
                                  "xconveyor.xmczb", "xconveyor.xmcczb")),
        "headroom_pmos": (CORES, ("xconveyor.xmix1", "xconveyor.xmix2", "xconveyor.xmpza", "xconveyor.xmpcza",
                                  "xconveyor.xmpzb", "xconveyor.xmpczb")),
        "sense_a1": (CORES[:1], ("xconveyor.xmsense1",)),
        "sense_a2": (CORES[:1], ("xconveyor.xmsense2",)),
        "sense_b1": (CORES[1:], ("xconveyor.xmsense1",)),
        "sense_b2": (CORES[1:], ("xconveyor.xmsense2",)),
    },
}
# Codes of the DAC; the start-up and every bench run at mid code unless told otherwise
CODES = range(32)
MID_CODE = 16
# Codes of the tuning bench, each from its own start-up ramp. Newton's method from mid code's state
# to code 31 failed at ss_cold. Mid code comes last, so its settled state is the one left in the folder.
TUNING_CODES = (31, 0, 16)
# A bench's static code pin, Vc4 to Vc0 between c4 to c0 and ground, at VDD or at zero
CODE_PIN = re.compile(r"^Vc([0-4])\s+c([0-4])\s+0\s+(\{vdd\}|0)\s*$", re.IGNORECASE)


def spiceinit(folder, pdk_root):
    """One thread a run and the kit's compiled device models."""
    osdi = sorted(Path(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", "osdi").glob("*.osdi"))
    if not osdi:
        raise MeasurementError(f"no compiled device models under {pdk_root}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"] + [f"osdi {path}" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def check_code(code):
    if isinstance(code, bool) or not isinstance(code, int) or code not in CODES:
        raise MeasurementError(f"no DAC code {code!r}, the codes are 0 to 31")
    return code


def code_include(code, folder):
    """code.inc, the code's bits as the parameters bit4 to bit0 that the start-up deck reads."""
    check_code(code)
    path = folder / "code.inc"
    path.write_text("".join(f".param bit{bit} = {(code >> bit) & 1}\n" for bit in range(4, -1, -1)))
    return path


def set_code(lines, code):
    """A bench deck's lines with its five static code pins moved to the given code.

    Each pin source must stand once, as Vc4 c4 0 {vdd} or Vc4 c4 0 0, so a deck that sets
    its code another way (the tuning deck alters it between analyses) is refused.
    """
    check_code(code)
    found = []
    moved = []
    for line in lines:
        match = CODE_PIN.match(line)
        if match and match.group(1) == match.group(2):
            bit = int(match.group(1))
            found.append(bit)
            line = f"Vc{bit} c{bit} 0 {'{vdd}' if (code >> bit) & 1 else '0'}"
        moved.append(line)
    if sorted(found) != [0, 1, 2, 3, 4]:
        raise MeasurementError(f"the deck's static code pins are {sorted(found)}, not one each of Vc4 to Vc0")
    return moved


def deck(name, includes, folder, code=None):
    """The bench deck with absolute includes and the given files after its title, at a code if one is given."""
    source = BENCHES / f"{name}.sp"
    lines = source.read_text().splitlines()
    if not lines:
        raise MeasurementError(f"empty deck {source}")
    body = []
    for line in lines[1:]:
        match = re.match(r"^\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match and not Path(match.group(1)).is_absolute():
            line = f".include {(BENCHES / match.group(1)).resolve()}"
        body.append(line)
    if code is not None:
        body = set_code(body, code)
    text = "\n".join([lines[0]] + [f".include {path}" for path in includes] + body) + "\n"
    path = folder / f"{name}.sp"
    path.write_text(text)
    return path


def simulate(path, folder):
    """Run ngspice on a deck in the run folder; any sign of failure raises."""
    return simulate_in_turn([path], folder)


def simulate_in_turn(paths, folder):
    """Run ngspice on several decks one after another, one process and one thread at a time; any
    sign of failure in any of them raises once all have run. Their logs, in the order given."""
    texts = []
    failures = []
    for path in paths:
        log = folder / f"{path.stem}.log"
        with open(log, "w") as handle:
            code = subprocess.run(["ngspice", "-b", str(path)], cwd=folder,
                                  stdout=handle, stderr=subprocess.STDOUT).returncode
        text = log.read_text(errors="replace")
        texts.append(text)
        if code != 0:
            failures.append(f"ngspice exited with {code} on {path.name}, see {log}")
        failures += [f"'{sign}' in {log}" for sign in FAILED if sign in text]
    if failures:
        raise MeasurementError("; ".join(failures))
    return "".join(texts)


def nodesets(path):
    """The final voltage of every node inside the filter instance X1, and of its reference and VCMO
    pins, as .nodeset lines.

    The bench's reference node needs one too: Newton's method from zero there, with 50 uA forced
    into a diode that is still off, ends in NaN at ff_cold.
    """
    with open(path) as handle:
        names = handle.readline().split()
    if not names or names[0] != "time":
        raise MeasurementError(f"{path} has no header of vector names")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise MeasurementError(f"{path} holds {data.shape} values for {len(names)} names")
    if not np.all(np.isfinite(data[-1])):
        raise MeasurementError(f"{path} ends in values that are not finite")
    time = data[:, 0]
    late = np.searchsorted(time, time[-1] - SETTLE_CHECK_S)
    for node in SETTLE_NODES:
        if node not in names:
            raise MeasurementError(f"{path} lacks node {node}")
        column = data[late:, names.index(node)]
        if np.ptp(column) > SETTLED_VOLTS:
            raise MeasurementError(f"{node} still moves {np.ptp(column) * 1e3:.1f} mV at the end of {path.name}")
    lines = []
    for name, value in zip(names, data[-1]):
        if (name.startswith("x1.") and "#" not in name) or name in PINS:
            lines.append(f".nodeset v({name})={value:.6g}")
    if not lines:
        raise MeasurementError(f"{path} has no node inside X1")
    return lines


def figures(log_text):
    """Lines 'name = value' that a deck echoed."""
    found = {}
    for line in log_text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def probe_files(bench, folder, netlist):
    """The deck's device lists as a .control block, and the map of the core's device names."""
    names = core_names(netlist.read_text())
    probes = folder / "probes.inc"
    probes.write_text("\n".join(control_lines(names, PROBES.get(bench, {}))) + "\n")
    (folder / "core_devices.txt").write_text("\n".join(device_lines(names, CORES)) + "\n")
    return probes


def settle(folder, includes, code):
    """The start-up ramp at a code, and its settled state as nodeset.inc."""
    simulate(deck("startup", includes + [code_include(code, folder)], folder), folder)
    settled = folder / "nodeset.inc"
    settled.write_text("\n".join(nodesets(folder / "startup.txt")) + "\n")
    return settled


def tuning_codes(folder, includes):
    """The tuning deck at each of TUNING_CODES from its own start-up ramp, as tuning_CODE.txt; mid code's
    settled state."""
    for code in TUNING_CODES:
        settled = settle(folder, includes, code)
        simulate(deck("tuning", includes + [settled], folder, code), folder)
        (folder / "tuning.txt").replace(folder / f"tuning_{code}.txt")
    return settled


def run(bench, folder, header, netlist, pdk_root, code=None):
    """A whole-filter bench from its settled state, or a core bench alone; with a code, the bench deck's static
    code pins move to it."""
    if bench not in MEASURES and bench not in BLOCKS:
        raise MeasurementError(f"no bench {bench} for the runner")
    if code is not None and (bench in BEFORE or bench in AFTER or bench in BLOCKS or bench == "tuning"):
        raise MeasurementError(f"bench {bench} takes no code")
    spiceinit(folder, pdk_root)
    includes = [header, netlist, probe_files(bench, folder, netlist)]
    if bench in BLOCKS:
        return figures(simulate(deck(bench, includes, folder), folder))
    if bench == "tuning":
        tuning_codes(folder, includes)
        return import_module(f"tavdcc.{MEASURES[bench]}").measure(folder)
    settled = settle(folder, includes, MID_CODE if code is None else code)
    # The deck before writes the bench's frequency as BENCH_fin.txt, and the bench's decks read it as fin
    fin = folder / f"{bench}_fin.inc"
    if bench in BEFORE:
        simulate(deck(BEFORE[bench], includes + [settled], folder), folder)
        frequency = read_value(folder / f"{bench}_fin.txt")
        fin.write_text(f".param fin = {frequency:.12g}\n")
        decks = [deck(name, includes + [fin], folder) for name in (bench,) + BESIDE.get(bench, ())]
        text = simulate_in_turn(decks, folder)
    else:
        text = simulate(deck(bench, includes + [settled], folder, code), folder)
    if bench in AFTER:
        text += simulate_in_turn([deck(name, includes + [fin, settled], folder) for name in AFTER[bench]], folder)
    results = figures(text)
    module = import_module(f"tavdcc.{MEASURES[bench]}")
    if bench in STEPS:
        step = folder / f"{bench}_step.inc"

        def simulate_step(amplitude, frequency):
            step.write_text(f".param amplitude = {amplitude:.12g}\n.param fin = {frequency:.12g}\n")
            simulate(deck(STEPS[bench], includes + [settled, step], folder), folder)

        module.step_up(folder, simulate_step)
        module.refine(folder, simulate_step)
    results.update(module.measure(folder))
    return results


def sweep_codes(folder, header, netlist, pdk_root):
    """Centre frequency and Q at every code, each code from its own start-up ramp.

    Each code runs in a folder of its own. A code that fails is named and the others still run,
    so the figures of every code that converged are printed before the sweep fails.
    """
    results = {}
    failed = {}
    for code in CODES:
        place = folder / f"code{code:02d}"
        place.mkdir(exist_ok=True)
        try:
            spiceinit(place, pdk_root)
            includes = [header, netlist]
            settled = settle(place, includes, code)
            (place / "startup.txt").unlink()
            simulate(deck("code_ac", includes + [place / "code.inc", settled], place), place)
            results.update(codes.measure(place, code))
        except (MeasurementError, OSError, ValueError) as error:
            failed[code] = str(error)
    results["codes_failed"] = len(failed)
    return results, failed


def main(argv):
    code = None
    if len(argv) == 4 and argv[2] == "--code" and argv[3].isdigit():
        code = int(argv[3])
    elif len(argv) != 2:
        print("usage: python3 -m tavdcc.run BENCH [--code N]", file=sys.stderr)
        return 2
    try:
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise MeasurementError(f"not set: {' '.join(missing)}")
        where = (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
                 Path(os.environ["SIGNOFF_NETLIST"]), os.environ.get("PDK_ROOT", "/opt/pdk"))
        if argv[1] == "power_codes":
            if code is not None:
                raise MeasurementError("the power sweep takes no code")
            from .power import sweep
            print_figures(sweep(*where))
            return 0
        if argv[1] == "codes":
            if code is not None:
                raise MeasurementError("the code sweep takes no code")
            results, failed = sweep_codes(*where)
            print_figures(results)
            for number, error in failed.items():
                print(f"code {number} failed: {error}", file=sys.stderr)
            return 1 if failed else 0
        results = run(argv[1], *where, code=code)
    except (MeasurementError, OSError, ValueError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1
    print_figures(results)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
