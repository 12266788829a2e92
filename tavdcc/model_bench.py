"""The model bench: the blocks simulated alone at a corner, model_blocks.json, the behavioural model
from it, and the transistor filter at the same corner for comparison.

Block decks (one thread each, in the run folder):
    model_dac       tune_dac at every code: VG1, VG2 and each pair's own gate levels
    model_cm_ref    cm_ref at every code's VG1, VG2: VCMO, VTOP, IX_A, IX_B
    model_pair      ohmic_pair at every code's pair A and pair B levels, with P and X at that code's
                    VCMO (which moves about 70 mV over the codes): g1, g2 and the cross term h
    model_caps      the cap_cmim units, wire loads and start-up clamps of C1 and C2
    model_conveyor  both dccii_core conveyors at mid code: each X path's gains to ZA and ZB and its
                    X impedance with the pairs off, Z and Y loads, Z noise
The transistor filter runs from the start-up ramp's settled state at mid code: the noise deck
(model_noise) and the thd deck. The tuning deck runs at codes 31, 0 and 16, each from its own ramp,
in the folder tuning/.

    C1 = 4 units + wire load + clamps 1 and 3 + C(ZA of A) + C(Y of B)           (node V1)
    C2 = 4 units + wire load + clamps 2 and 4 + C(ZB of A) + C(ZA of B) + C(Y of A)  (node V2)
"""
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import thd, tuning
from .dr import filter_noise, read_noise, schematic_names
from .figures import print_figures
from .probes import core_names, device_lines, read_devices
from .run import MID_CODE, deck, probe_files, settle, simulate, spiceinit, tuning_codes
from .spectrum import MeasurementError, read_wrdata

CODES = range(32)
FIGURE_CODES = (0, 16, 31)
SOURCE_OHM = 25.0
# Frequencies of the block figures
RZ_HZ = 1e5
CAP_HZ = 1e6
PATH_BAND = (1e5, 20e6)
NOISE_BAND = (1e5, 10e6)
# X1 and X2 must sit within this of Y in the conveyor's operating point
X_OFFSET_V = 0.05
# Conveyor instances of the conveyor deck, A then B
CONVEYORS = ("xa", "xb")
PINS = ("za", "zb")


# BLOCK READERS
def read_rows(path, columns, count):
    """Rows of numbers, each with the given number of columns, and exactly count of them."""
    try:
        lines = [line.split() for line in open(path).read().splitlines() if line.strip()]
        rows = np.array([[float(word) for word in line] for line in lines if len(line) == columns])
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}") from None
    if len(lines) != count or rows.shape != (count, columns):
        raise MeasurementError(f"{path}: {len(lines)} lines, expected {count} of {columns} numbers")
    if not np.all(np.isfinite(rows)):
        raise MeasurementError(f"{path}: a value is not a number")
    return rows


def read_codes(path, columns):
    """Rows of a deck's file with one row a code, its first column the code, every code once."""
    rows = read_rows(path, columns, len(CODES))
    if sorted(int(code) for code in rows[:, 0]) != list(CODES) or np.any(rows[:, 0] != np.round(rows[:, 0])):
        raise MeasurementError(f"{path}: the codes are not 0 to 31 once each")
    return rows


def read_dac(path):
    """Gate levels at every code: code -> (VG1, VG2, VG1A, VG2A, VG1B, VG2B)."""
    rows = read_codes(path, 7)
    levels = {int(row[0]): tuple(row[1:]) for row in rows}
    for code, (vg1, vg2, vg1a, vg2a, vg1b, vg2b) in levels.items():
        if not (vg1 > vg2 and vg1a > vg2a and vg1b > vg2b):
            raise MeasurementError(f"{path}: VG1 is not above VG2 at code {code}")
    return levels


def read_cm_ref(path):
    """cm_ref at every code: code -> {vcmo_v, vtop_v, ix_a_a, ix_b_a}."""
    rows = read_codes(path, 5)
    references = {}
    for code, vcmo, vtop, ix_a, ix_b in rows:
        if not (0 < vcmo < vtop and ix_a > 0 and ix_b > 0):
            raise MeasurementError(f"{path}: code {int(code)}: VCMO {vcmo:.4g} V, VTOP {vtop:.4g} V, "
                                   f"IX {ix_a:.3g} A, {ix_b:.3g} A out of order")
        references[int(code)] = {"vcmo_v": vcmo, "vtop_v": vtop, "ix_a_a": ix_a, "ix_b_a": ix_b}
    return references


def pair_levels(levels):
    """The pair deck's gate lists: pair A at codes 0 to 31, then pair B."""
    gate1 = [levels[code][2] for code in CODES] + [levels[code][4] for code in CODES]
    gate2 = [levels[code][3] for code in CODES] + [levels[code][5] for code in CODES]
    return gate1, gate2


def read_pair(path):
    """Each code's pairs: code -> {"pair_a": {g1_s, g2_s, h_a_v2}, "pair_b": {...}}; G = g1 - g2 > 0."""
    rows = read_rows(path, 4, 2 * len(CODES))
    if sorted(int(index) for index in rows[:, 0]) != list(range(1, 2 * len(CODES) + 1)):
        raise MeasurementError(f"{path}: the settings are not 1 to {2 * len(CODES)} once each")
    codes = {code: {} for code in CODES}
    for index, g1, g2, h in rows:
        setting = int(index) - 1
        pair, code = ("pair_a", "pair_b")[setting // len(CODES)], setting % len(CODES)
        if not (g1 > g2 > 0):
            raise MeasurementError(f"{path}: {pair} at code {code} has g1 {g1:.4g} S, g2 {g2:.4g} S")
        codes[code][pair] = {"g1_s": g1, "g2_s": g2, "h_a_v2": h}
    return codes


def at_frequency(frequency, values, target):
    """A complex vector at one frequency, interpolated in log f; the sweep must hold it."""
    if not frequency[0] * (1 - 1e-6) <= target <= frequency[-1] * (1 + 1e-6):
        raise MeasurementError(f"the sweep {frequency[0]:.4g} to {frequency[-1]:.4g} Hz misses {target:.4g} Hz")
    x = np.log(frequency)
    point = np.log(target)
    return complex(np.interp(point, x, values.real) + 1j * np.interp(point, x, values.imag))


def read_caps(path):
    """C1's and C2's units, wire load and clamps in F, from the currents of their 1 V drives."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}") from None
    if data.shape != (1, 18) or not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: expected one row of 18 numbers, found {data.shape}")
    frequency = data[0, 0]
    omega = 2 * np.pi * frequency
    # The current into each part is minus its source's
    caps = [-data[0, 3 * index + 2] / omega for index in range(6)]
    if min(caps) <= 0:
        raise MeasurementError(f"{path}: a capacitance is not positive")
    names = ("c1_units", "c1_wire", "c1_clamps", "c2_units", "c2_wire", "c2_clamps")
    return dict(zip(names, caps))


def read_offsets(path):
    offsets = read_rows(path, 4, 1)[0]
    if np.any(np.abs(offsets) > X_OFFSET_V):
        raise MeasurementError(f"{path}: X1 or X2 not held at Y ({' '.join(f'{v:.3g}' for v in offsets)} V)")
    return offsets


def admittance(path, vectors=2):
    """Frequency and the admittances into the driven pins, minus the sources' currents."""
    frequency, currents = read_wrdata(path, vectors, complex_values=True)
    return frequency, [-current for current in currents]


def conveyor_noise(path, names, instance):
    """The conveyor's own output noise at one Z pin in A2/Hz: every device of the core but its pair.

    The pair's channel noise and the bench's own sources and resistors are left out; the
    devices together must give ngspice's total.
    """
    frequency, total, devices = read_noise(path)
    devices = schematic_names(devices, names)
    summed = sum(density ** 2 for density in devices.values())
    if not np.allclose(np.sqrt(summed), total, rtol=0.02, atol=0):
        raise MeasurementError(f"{path}: the devices' noise does not add up to the total")
    own = re.compile(rf"^[a-z]\.{instance}\.")
    pair = re.compile(rf"^[a-z]\.{instance}\.xpair\.")
    found = [name for name in devices if own.match(name) and not pair.match(name)]
    if not found:
        raise MeasurementError(f"{path}: no device of {instance}")
    power = sum(devices[name] ** 2 for name in found)
    if frequency[0] > NOISE_BAND[0] * (1 + 1e-6) or frequency[-1] < NOISE_BAND[1] * (1 - 1e-6):
        raise MeasurementError(f"{path}: the sweep does not cover {NOISE_BAND[0]:g} to {NOISE_BAND[1]:g} Hz")
    return [[float(f), float(p)] for f, p in zip(frequency, power)]


def read_paths(folder):
    """Each X path's runs with the pairs off: the sweep and, for X1 then X2, the currents leaving ZA
    and ZB of A and of B and the X voltages of A and B, per 1 A into X1 or drawn out of X2."""
    runs = []
    for name in ("model_conveyor_x1.txt", "model_conveyor_x2.txt"):
        frequency, vectors = read_wrdata(folder / name, 6, complex_values=True)
        if frequency[0] > PATH_BAND[0] * (1 + 1e-6) or frequency[-1] < PATH_BAND[1] * (1 - 1e-6):
            raise MeasurementError(f"{name} does not cover {PATH_BAND[0]:g} to {PATH_BAND[1]:g} Hz")
        runs.append((frequency, vectors))
    if runs[0][0].shape != runs[1][0].shape or not np.allclose(runs[0][0], runs[1][0], rtol=1e-9):
        raise MeasurementError("model_conveyor_x1.txt and model_conveyor_x2.txt are not on one sweep")
    return runs[0][0], runs[0][1], runs[1][1]


def path_rows(frequency, one, two):
    """[[f_hz, re_x1, im_x1, re_x2, im_x2], ...] of two complex vectors."""
    return [[float(f), float(a.real), float(a.imag), float(b.real), float(b.imag)]
            for f, a, b in zip(frequency, one, two)]


def read_conveyors(folder, names):
    """Each conveyor's table and the Z and Y capacitances that load V1 and V2."""
    read_offsets(folder / "model_conveyor_op.txt")
    frequency, x1, x2 = read_paths(folder)
    loads = {}
    for pin in PINS:
        pin_frequency, admittances = admittance(folder / f"model_conveyor_y{pin}.txt")
        for instance, value in zip(CONVEYORS, admittances):
            loads[f"r{pin}_{instance}"] = 1 / at_frequency(pin_frequency, value, RZ_HZ).real
            loads[f"c{pin}_{instance}"] = at_frequency(pin_frequency, value, CAP_HZ).imag / (2 * np.pi * CAP_HZ)
    y_frequency, y_admittances = admittance(folder / "model_conveyor_yy.txt")
    for instance, value in zip(CONVEYORS, y_admittances):
        loads[f"cy_{instance}"] = at_frequency(y_frequency, value, CAP_HZ).imag / (2 * np.pi * CAP_HZ)
    if min(loads.values()) <= 0:
        raise MeasurementError("a Z resistance or a Z or Y capacitance of the conveyors is not positive")
    tables = {}
    for index, instance in enumerate(CONVEYORS):
        tables[f"conveyor_{instance[1]}"] = {
            # Columns ZA then ZB of A, then of B; X of A, then of B
            "gain_za": path_rows(frequency, x1[2 * index], x2[2 * index]),
            "gain_zb": path_rows(frequency, x1[2 * index + 1], x2[2 * index + 1]),
            # The lesser of the two Z pins'
            "rz_ohm": min(loads[f"rza_{instance}"], loads[f"rzb_{instance}"]),
            "zx": path_rows(frequency, x1[4 + index], -x2[4 + index]),
            "noise_za": conveyor_noise(folder / f"model_noise_za_{instance[1]}.txt", names, instance),
            "noise_zb": conveyor_noise(folder / f"model_noise_zb_{instance[1]}.txt", names, instance),
        }
    return tables, loads


# MODEL TABLE
def x_bias_ratio(cell=Path(__file__).resolve().parent.parent / "cells" / "dccii.spice"):
    """X-stage bias over the IX pin current: the width of the X1 bias device XMix1 over that of the IX pin
    diode XMix_diode, read from the conveyor's schematic (the pin diode takes a quarter of IX)."""
    widths = {}
    try:
        for line in open(cell):
            match = re.match(r"^(XMix1|XMix_diode)\s.*\sw=([0-9.]+)u\s", line)
            if match:
                widths[match.group(1)] = float(match.group(2))
    except OSError as error:
        raise MeasurementError(f"{cell}: {error}") from None
    if set(widths) != {"XMix1", "XMix_diode"} or widths["XMix_diode"] <= 0:
        raise MeasurementError(f"{cell}: no width of XMix1 and of XMix_diode")
    return widths["XMix1"] / widths["XMix_diode"]


def blocks(folder, corner, temp_c, vdd_v):
    """The model's table from the block decks' files in a run folder."""
    levels = read_dac(folder / "model_dac.txt")
    references = read_cm_ref(folder / "model_cm_ref.txt")
    reference = references[MID_CODE]
    pairs = read_pair(folder / "model_pair.txt")
    caps = read_caps(folder / "model_caps.txt")
    conveyors, loads = read_conveyors(folder, read_devices(folder / "model_core_devices.txt"))
    c1 = caps["c1_units"] + caps["c1_wire"] + caps["c1_clamps"] + loads["cza_xa"] + loads["cy_xb"]
    c2 = caps["c2_units"] + caps["c2_wire"] + caps["c2_clamps"] + loads["czb_xa"] + loads["cza_xb"] + loads["cy_xa"]
    ratio = x_bias_ratio()
    table = {
        "corner": corner, "temp_c": float(temp_c), "vdd_v": float(vdd_v),
        "source_ohm": SOURCE_OHM,
        "c1_f": c1, "c2_f": c2,
        # The model's IX is the X stage's bias, the pin current times the conveyor's mirror ratio
        "cm_ref": {"vcmo_v": reference["vcmo_v"], "ix_a_a": ratio * reference["ix_a_a"],
                   "ix_b_a": ratio * reference["ix_b_a"]},
        "codes": {str(code): {"dvg_v": levels[code][0] - levels[code][1], "vcmo_v": references[code]["vcmo_v"],
                              **pairs[code]} for code in CODES},
    }
    table.update(conveyors)
    return table


def write_blocks(path, table):
    """model_blocks.json; JSON holds no comment, so the generator is named in a key of its own."""
    text = json.dumps({"generated": "by tavdcc.model_bench from the block runs of its folder", **table}, indent=1)
    Path(path).write_text(text + "\n")
    return path


# DECK INPUTS
def spice_list(name, values):
    return f"set {name} = ( {' '.join(f'{v:.9g}' for v in values)} )\n"


def gates_include(folder, levels):
    path = folder / "model_gates.inc"
    path.write_text("* generated by tavdcc.model_bench: tune_dac's VG1 and VG2 at codes 0 to 31\n.control\n"
                    + spice_list("vg1", [levels[code][0] for code in CODES])
                    + spice_list("vg2", [levels[code][1] for code in CODES]) + ".endc\n")
    return path


def pair_include(folder, levels, references):
    gate1, gate2 = pair_levels(levels)
    cm = [references[code]["vcmo_v"] for code in CODES] * 2
    path = folder / "model_pair_levels.inc"
    path.write_text("* generated by tavdcc.model_bench: tune_dac's pair levels and cm_ref's VCMO at each code\n"
                    ".control\n" + spice_list("gate1", gate1) + spice_list("gate2", gate2) + spice_list("cm", cm)
                    + ".endc\n")
    return path


def caps_include(folder, reference):
    path = folder / "model_caps.inc"
    path.write_text(f"* generated by tavdcc.model_bench: cm_ref's levels\n"
                    f".param vcmo = {reference['vcmo_v']:.9g}\n.param vtop = {reference['vtop_v']:.9g}\n")
    return path


def conveyor_include(folder, levels, reference):
    vg1a, vg2a, vg1b, vg2b = levels[MID_CODE][2:]
    path = folder / "model_conveyor.inc"
    path.write_text("* generated by tavdcc.model_bench: cm_ref's VCMO and IX, tune_dac's pair levels at mid code\n"
                    f".param vcmo = {reference['vcmo_v']:.9g}\n.param ix_a = {reference['ix_a_a']:.9g}\n"
                    f".param ix_b = {reference['ix_b_a']:.9g}\n.param vg1_a = {vg1a:.9g}\n.param vg2_a = {vg2a:.9g}\n"
                    f".param vg1_b = {vg1b:.9g}\n.param vg2_b = {vg2b:.9g}\n")
    return path


def fresh(folder, *names):
    """Files that a deck appends to start empty."""
    for name in names:
        (folder / name).unlink(missing_ok=True)


# RUNS
def run_blocks(folder, header, netlist):
    """The block decks in order, each fed by the ones before."""
    cells = [header, netlist]
    fresh(folder, "model_dac.txt", "model_cm_ref.txt", "model_pair.txt")
    simulate(deck("model_dac", cells, folder), folder)
    levels = read_dac(folder / "model_dac.txt")
    simulate(deck("model_cm_ref", cells + [gates_include(folder, levels)], folder), folder)
    references = read_cm_ref(folder / "model_cm_ref.txt")
    reference = references[MID_CODE]
    simulate(deck("model_pair", [header, pair_include(folder, levels, references)], folder), folder)
    simulate(deck("model_caps", [header, caps_include(folder, reference)], folder), folder)
    simulate(deck("model_conveyor", cells + [conveyor_include(folder, levels, reference)], folder), folder)


def transistor_noise(folder):
    """The filter's output noise in A rms over the band, the load's own left out, as the dynamic_range bench."""
    return filter_noise(folder, "model_noise.txt", "model_noise_total.txt")[0]


def transistor(folder):
    """f0 at codes 0, 16 and 31, Q at mid code, THD and noise of the transistor filter."""
    results = {}
    for code in FIGURE_CODES:
        f0, q, _, _ = tuning.response(folder / "tuning" / f"tuning_{code}.txt")
        results[code] = f0
        if code == MID_CODE:
            results["q"] = q
    results["thd_db"] = thd.measure(folder)["thd_db"]
    results["noise_a"] = transistor_noise(folder)
    return results


def figure(value, key):
    """One figure of a model function, which gives it in a dict of figures or first in a tuple."""
    if isinstance(value, dict):
        if key not in value:
            raise MeasurementError(f"the model gives no {key}")
        return float(value[key])
    return figure(value[0], key) if isinstance(value, (tuple, list)) else float(value)


def compare(path, filter_figures):
    """The model's figures from model_blocks.json beside the transistor filter's."""
    from . import model
    table = model.read_blocks(path)
    model_f0 = {}
    for code in FIGURE_CODES:
        f0, q = model.f0_q(table, code)[:2]
        model_f0[code] = float(f0)
        if code == MID_CODE:
            model_q = float(q)
    filter_f0 = {code: filter_figures[code] for code in FIGURE_CODES}
    figures = {"f0_error_pct": figure(model.agreement(model_f0, filter_f0), "f0_error_pct")}
    for code in FIGURE_CODES:
        figures[f"model_f0_code{code}_mhz"] = model_f0[code] / 1e6
        figures[f"transistor_f0_code{code}_mhz"] = filter_f0[code] / 1e6
    figures.update({"model_q_mid": model_q, "transistor_q_mid": filter_figures["q"],
                    "model_thd_db": figure(model.thd_mid(table), "thd_db"),
                    "transistor_thd_db": filter_figures["thd_db"],
                    "model_noise_na": figure(model.noise(table), "total_a_rms") * 1e9,
                    "transistor_noise_na": filter_figures["noise_a"] * 1e9})
    return figures


def run(folder, header, netlist, pdk_root, corner, temp_c, vdd_v):
    """Block runs and the transistor filter, one simulation at a time."""
    spiceinit(folder, pdk_root)
    probes = probe_files("thd", folder, netlist)
    (folder / "model_core_devices.txt").write_text(
        "\n".join(device_lines(core_names(netlist.read_text()), CONVEYORS)) + "\n")
    includes = [header, netlist, probes]
    settled = None
    failures = []
    try:
        settled = settle(folder, includes, MID_CODE)
    except Exception as error:
        failures.append(f"start-up: {error}")
    if settled:
        try:
            simulate(deck("thd", includes + [settled], folder), folder)
        except Exception as error:
            failures.append(f"thd: {error}")
    try:
        run_blocks(folder, header, netlist)
        if settled:
            simulate(deck("model_noise", includes + [settled], folder), folder)
            codes = folder / "tuning"
            codes.mkdir(exist_ok=True)
            spiceinit(codes, pdk_root)
            tuning_codes(codes, includes)
    except Exception as error:
        failures.append(f"blocks: {error}")
    if failures:
        raise MeasurementError("; ".join(failures))
    path = write_blocks(folder / "model_blocks.json", blocks(folder, corner, temp_c, vdd_v))
    return compare(path, transistor(folder))


def main():
    try:
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise MeasurementError(f"not set: {' '.join(missing)}")
        figures = run(Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
                      Path(os.environ["SIGNOFF_NETLIST"]), os.environ.get("PDK_ROOT", "/opt/pdk"),
                      os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_TEMP"]),
                      float(os.environ["SIGNOFF_VDD"]))
    except (MeasurementError, OSError, ValueError, ImportError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
