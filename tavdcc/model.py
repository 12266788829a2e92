"""Behavioural model of tavdcc: the biquad of the plan, section "Signal path", solved as a nodal system.

With u = V - V_INN and vd = V_INP - V_INN the ideal filter is

    node V1:  s C1 u1 = G1 (vd - u2)          (conveyor A's ZA)
    node V2:  s C2 u2 = G2 u1 + G1 (vd - u2)  (conveyor A's ZB and conveyor B's ZA)
    output:   I_OUT  = G2 u1                  (conveyor B's ZB)

so f0 = sqrt(G1 G2 / (C1 C2)) / 2 pi, Q = sqrt(G2 C2 / (G1 C1)) and the peak transconductance is G2 C2 / C1.
The model solves the absolute voltages of INP, INN, V1 and V2 at each frequency, with the balanced drive
of every bench (+vd / 2 and -vd / 2, each behind the source resistance Rs), so that each part acts where
the filter has it:

- INP and INN are nodes behind Rs: the sum of pair A's channel currents leaves INP, and pair B's sum
  with the currents of C1 and C2, whose bottom plates are on INN, leaves INN;
- each pair device is a conductance g from P to its own X, which sits at V_Y plus its own X impedance
  times its current (admittance a = g / (1 + g Zx) per volt of V_P - V_Y);
- each conveyor copies the current of each X to ZA and to ZB by a gain of its own, complex and read
  against f: the two X paths of a conveyor differ (X1 reaches Z through the PMOS fold, X2 through the
  NMOS copy), and each pair's channel sum is four to twenty times its difference, so their difference
  acts on the pair's G; and their phase lag at ZB of A, which loads V2, takes capacitance off C2;
- the conductance 1 / rz of each Z output at V1 and V2 (conveyor B's ZB drives OUT, held by the benches);
- conveyor B's crossed gates: its table gives pair B at its own gate levels with g1 > g2, and in the
  filter the g1 device sits on X2, so conveyor B's X carries G2 (V1 - V_INN) = -G2 (V_INN - V1).

All of C1 and C2 is taken on INN: the part to ground (wire, clamps, Z and Y pins, 1.5 to 2 % of each)
moves the peak by less than 0.01 %. Figures: f0_q, thd_mid, noise, largest_input, code0_spread and
agreement; read_blocks reads and checks the table that the model bench writes.
"""
import json
import math
from pathlib import Path

import numpy as np

from .spectrum import MeasurementError

BOLTZMANN = 1.380649e-23
CODES = range(32)
MID_CODE = 16
REQUIRED_CODES = (0, 16, 31)
# f0 search: the closed form's f0 divided and multiplied by SPAN, on GRID_POINTS log steps
SPAN = 30.0
GRID_POINTS = 400
NOISE_POINTS = 600
FLOOR_DB = -200.0


# TABLE
def _number(data, key, where, positive=False):
    if not isinstance(data, dict) or key not in data:
        raise MeasurementError(f"{where}: no {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasurementError(f"{where}: {key} is not a finite number ({value!r})")
    if positive and value <= 0:
        raise MeasurementError(f"{where}: {key} must be positive, not {value!r}")
    return float(value)


def _curve(data, key, where, width):
    """Rows of [f_hz, value, ...] with a rising positive f, as an array."""
    if not isinstance(data, dict) or key not in data:
        raise MeasurementError(f"{where}: no {key}")
    rows = data[key]
    if (not isinstance(rows, list) or len(rows) < 2
            or any(not isinstance(row, list) or len(row) != width for row in rows)
            or any(isinstance(x, bool) or not isinstance(x, (int, float)) for row in rows for x in row)):
        raise MeasurementError(f"{where}: {key} must be at least two rows of {width} numbers")
    curve = np.array(rows, float)
    if not np.all(np.isfinite(curve)):
        raise MeasurementError(f"{where}: {key} holds a value that is not a finite number")
    if curve[0, 0] <= 0 or np.any(np.diff(curve[:, 0]) <= 0):
        raise MeasurementError(f"{where}: the frequencies of {key} must be positive and rise")
    return curve


def _paths(table, key, where, columns):
    """A per-path curve [[f_hz, re_x1, im_x1, re_x2, im_x2], ...], or the short form that gives both X
    paths alike: a number flat in f (columns 1) or [[f_hz, re, im], ...] (columns 3)."""
    value = table.get(key) if isinstance(table, dict) else None
    if columns == 1 and not isinstance(value, list):
        number = _number(table, key, where)
        return np.array([[0.0, number, 0.0, number, 0.0], [math.inf, number, 0.0, number, 0.0]])
    if isinstance(value, list) and value and isinstance(value[0], list) and len(value[0]) == 5:
        return _curve(table, key, where, 5)
    if columns == 1:
        raise MeasurementError(f"{where}: {key} must be a number or rows of 5 numbers")
    curve = _curve(table, key, where, columns)
    return np.column_stack([curve, curve[:, 1:]])


def _conveyor(data, name):
    where = name
    if not isinstance(data.get(name), dict):
        raise MeasurementError(f"no {name}")
    table = data[name]
    conveyor = {}
    for key in ("gain_za", "gain_zb"):
        conveyor[key] = _paths(table, key, where, 1)
        if np.any(conveyor[key][:, [1, 3]] <= 0):
            raise MeasurementError(f"{where}: {key} is negative or zero in an X path: its X1 and X2 "
                                   "currents are swapped in sign, and the filter would not be a bandpass")
    conveyor["rz_ohm"] = _number(table, "rz_ohm", where, positive=True)
    conveyor["zx"] = _paths(table, "zx", where, 3)
    for key in ("noise_za", "noise_zb"):
        conveyor[key] = _curve(table, key, where, 2)
        if np.any(conveyor[key][:, 1] < 0):
            raise MeasurementError(f"{where}: {key} holds a negative density")
    return conveyor


def check_blocks(data, origin="the table"):
    """The checked table of the model bench, with codes as integers and curves as arrays.

    The table (model_blocks.json), SI units, other keys ignored:

        corner (name), temp_c, vdd_v, source_ohm (Rs per pin, >= 0), c1_f, c2_f (> 0)
        cm_ref:      vcmo_v, ix_a_a, ix_b_a (> 0)
        codes:       "0" to "31", at least "0", "16" and "31", each
                     dvg_v, pair_a and pair_b: g1_s, g2_s (> 0, g1_s > g2_s), h_a_v2, each pair taken
                     with P and X at that code's VCMO (the bench also writes it, as vcmo_v)
        conveyor_a, conveyor_b:
                     gain_za, gain_zb: [[f_hz, re_x1, im_x1, re_x2, im_x2], ...], the current leaving Z
                         per unit of current into X1 alone, and per unit drawn out of X2 alone (real
                         parts > 0); or one number for both paths at every f
                     zx: [[f_hz, re_x1, im_x1, re_x2, im_x2], ...] in ohm, each X's voltage per unit of
                         its own current with the pairs off; or [[f_hz, re, im], ...] for both
                     rz_ohm (> 0), noise_za, noise_zb [[f_hz, a2_per_hz >= 0], ...]
                     each curve at least two rows with f rising

    Every number must be finite; a missing key, a value of another kind or out of its range, or a
    missing code is a MeasurementError that names it.
    """
    if not isinstance(data, dict):
        raise MeasurementError(f"{origin}: not a JSON object")
    if not isinstance(data.get("corner"), str) or not data["corner"]:
        raise MeasurementError(f"{origin}: no corner name")
    blocks = {"corner": data["corner"]}
    for key in ("temp_c", "vdd_v"):
        blocks[key] = _number(data, key, origin)
    blocks["source_ohm"] = _number(data, "source_ohm", origin)
    if blocks["source_ohm"] < 0:
        raise MeasurementError(f"{origin}: source_ohm is negative")
    for key in ("c1_f", "c2_f"):
        blocks[key] = _number(data, key, origin, positive=True)
    if not isinstance(data.get("cm_ref"), dict):
        raise MeasurementError(f"{origin}: no cm_ref")
    blocks["cm_ref"] = {"vcmo_v": _number(data["cm_ref"], "vcmo_v", f"{origin} cm_ref")}
    for key in ("ix_a_a", "ix_b_a"):
        blocks["cm_ref"][key] = _number(data["cm_ref"], key, f"{origin} cm_ref", positive=True)
    if not isinstance(data.get("codes"), dict):
        raise MeasurementError(f"{origin}: no codes")
    blocks["codes"] = {}
    for key, entry in data["codes"].items():
        if not key.isdigit() or int(key) not in CODES:
            raise MeasurementError(f"{origin}: no DAC code {key!r}, the codes are 0 to 31")
        where = f"{origin} code {key}"
        code = {"dvg_v": _number(entry, "dvg_v", where)}
        for side in ("pair_a", "pair_b"):
            if not isinstance(entry.get(side), dict):
                raise MeasurementError(f"{where}: no {side}")
            pair = {name: _number(entry[side], name, f"{where} {side}", positive=name != "h_a_v2")
                    for name in ("g1_s", "g2_s", "h_a_v2")}
            if pair["g1_s"] <= pair["g2_s"]:
                raise MeasurementError(f"{where} {side}: G = g1 - g2 must be positive")
            code[side] = pair
        blocks["codes"][int(key)] = code
    missing = [str(code) for code in REQUIRED_CODES if code not in blocks["codes"]]
    if missing:
        raise MeasurementError(f"{origin}: no code {', '.join(missing)} (the model needs 0, 16 and 31)")
    for name in ("conveyor_a", "conveyor_b"):
        blocks[name] = _conveyor(data, name)
    return blocks


def read_blocks(path):
    """The checked table model_blocks.json that the model bench writes (schema in check_blocks)."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: {error}") from None
    try:
        data = json.loads(text)
    except ValueError as error:
        raise MeasurementError(f"{path}: not JSON ({error})") from None
    return check_blocks(data, str(path))


# INTERPOLATION IN LOG F
def _inside(curve, f, what):
    f = np.asarray(f, float)
    if np.any(f < curve[0, 0] * (1 - 1e-12)) or np.any(f > curve[-1, 0] * (1 + 1e-12)):
        raise MeasurementError(f"{what}: {np.min(f):.4g} to {np.max(f):.4g} Hz lies outside its grid "
                               f"({curve[0, 0]:.4g} to {curve[-1, 0]:.4g} Hz)")
    return np.log(np.clip(f, curve[0, 0], curve[-1, 0]))


def paths(curve, f, what):
    """The X1 and the X2 value of a per-path curve at f, complex, linear in log f between its points."""
    f = np.asarray(f, float)
    if curve[0, 0] == 0:
        return (np.full(f.shape, curve[0, 1] + 1j * curve[0, 2]), np.full(f.shape, curve[0, 3] + 1j * curve[0, 4]))
    x = _inside(curve, f, what)
    grid = np.log(curve[:, 0])
    return tuple(np.interp(x, grid, curve[:, column]) + 1j * np.interp(x, grid, curve[:, column + 1])
                 for column in (1, 3))


def x_impedance(conveyor, f):
    """Zx of X1 and of X2 in ohm at f."""
    return paths(conveyor["zx"], f, "zx")


def density(curve, f, what):
    """A noise density in A2/Hz at f: log-log between the table's points, linear where one is zero."""
    x = _inside(curve, f, what)
    grid, values = np.log(curve[:, 0]), curve[:, 1]
    if np.all(values > 0):
        return np.exp(np.interp(x, grid, np.log(values)))
    return np.interp(x, grid, values)


# PAIR
def pair_parts(g, zx):
    """One pair device between P and its X, which sits at V_Y + Zx I:

        I = g (V_P - V_Y - Zx I)   so   I = a (V_P - V_Y),  a = g / (1 + g Zx)

    and a current source across the channel reaches X by the share b = 1 / (1 + g Zx)."""
    share = 1 / (1 + g * zx)
    return g * share, share


# NODAL SYSTEM
def _code(blocks, code):
    if code not in blocks["codes"]:
        raise MeasurementError(f"the table holds no code {code}")
    return blocks["codes"][code]


def nominal_f0(blocks, code):
    """The closed form's f0 of the pairs' own G = g1 - g2, the centre of the search."""
    entry = _code(blocks, code)
    ga = entry["pair_a"]["g1_s"] - entry["pair_a"]["g2_s"]
    gb = entry["pair_b"]["g1_s"] - entry["pair_b"]["g2_s"]
    return math.sqrt(ga * gb / (blocks["c1_f"] * blocks["c2_f"])) / (2 * math.pi)


def network(blocks, code, f):
    """The elements of the nodal system at the frequencies f.

    For each conveyor ("a", "b") and X path (1, 2): the device's conductance g, its admittance a and
    share b (pair_parts) and its gains to ZA and ZB. Pair A has its VG1 device on X1; pair B, crossed,
    has its VG2 device on X1. Sums over the paths, per volt of V_P - V_Y:

        sum  = a1 + a2                          (the channel current that leaves P)
        z    = k1(Z) a1 - k2(Z) a2  for Z = za, zb   (the current leaving that Z output)
    """
    entry = _code(blocks, code)
    f = np.atleast_1d(np.asarray(f, float))
    net = {"s": 2j * np.pi * f, "c1": blocks["c1_f"], "c2": blocks["c2_f"], "rs": blocks["source_ohm"],
           "y1": 1 / blocks["conveyor_a"]["rz_ohm"],
           "y2": 1 / blocks["conveyor_a"]["rz_ohm"] + 1 / blocks["conveyor_b"]["rz_ohm"]}
    for side, devices in (("a", ("g1_s", "g2_s")), ("b", ("g2_s", "g1_s"))):
        conveyor = blocks[f"conveyor_{side}"]
        pair = entry[f"pair_{side}"]
        zx = x_impedance(conveyor, f)
        gains = {pin: paths(conveyor[f"gain_{pin}"], f, f"gain_{pin}") for pin in ("za", "zb")}
        for path in (1, 2):
            g = pair[devices[path - 1]]
            a, b = pair_parts(g, zx[path - 1])
            net[f"{side}{path}"] = {"g": g, "a": a, "b": b, "za": gains["za"][path - 1], "zb": gains["zb"][path - 1]}
        one, two = net[f"{side}1"], net[f"{side}2"]
        net[f"{side}_sum"] = one["a"] + two["a"]
        for pin in ("za", "zb"):
            net[f"{side}_{pin}"] = one[pin] * one["a"] - two[pin] * two["a"]
    return net


def _system(net, s):
    """The matrix of the rows of solve for x = (V_INP, V_INN, V1, V2), at each frequency."""
    rs, c1, c2 = net["rs"], net["c1"], net["c2"]
    n = np.size(net["a_sum"])
    m = np.zeros((n, 4, 4), complex)
    # INP: V_INP + rs sumA (V_INP - V2)
    m[:, 0, 0] = 1 + rs * net["a_sum"]
    m[:, 0, 3] = -rs * net["a_sum"]
    # INN: V_INN + rs (sumB (V_INN - V1) + s C1 (V_INN - V1) + s C2 (V_INN - V2))
    m[:, 1, 1] = 1 + rs * (net["b_sum"] + s * c1 + s * c2)
    m[:, 1, 2] = -rs * (net["b_sum"] + s * c1)
    m[:, 1, 3] = -rs * s * c2
    # V1: s C1 (V1 - V_INN) + y1 V1 - zaA (V_INP - V2)
    m[:, 2, 0] = -net["a_za"]
    m[:, 2, 1] = -s * c1
    m[:, 2, 2] = s * c1 + net["y1"]
    m[:, 2, 3] = net["a_za"]
    # V2: s C2 (V2 - V_INN) + y2 V2 - zbA (V_INP - V2) - zaB (V_INN - V1)
    m[:, 3, 0] = -net["a_zb"]
    m[:, 3, 1] = -s * c2 - net["b_za"]
    m[:, 3, 2] = net["b_za"]
    m[:, 3, 3] = s * c2 + net["y2"] + net["a_zb"]
    return m


def solve(net, vinp=0.0, vinn=0.0, channel=None, into_v1=0.0, into_v2=0.0, into_out=0.0):
    """V_INP, V_INN, V1, V2 and I_OUT (into a held OUT) for the source voltages and the currents injected.

    vinp, vinn are the sources behind Rs. channel maps "a1", "a2", "b1", "b2" to a current source across
    that device's channel, from P to X; its share b reaches the X (and the conveyor's Z outputs through
    that path's gains) and leaves P. into_v1, into_v2, into_out are currents injected at those nodes.
    Kirchhoff, with w_A = V_INP - V2 and w_B = V_INN - V1 and I_k = a_k w + b_k i_k for each device:

        INP:  V_INP - vinp + Rs (I_A1 + I_A2) = 0
        INN:  V_INN - vinn + Rs (I_B1 + I_B2 + s C1 (V_INN - V1) + s C2 (V_INN - V2)) = 0
        V1:   s C1 (V1 - V_INN) + y1 V1 = kA1(ZA) I_A1 - kA2(ZA) I_A2 + into_v1
        V2:   s C2 (V2 - V_INN) + y2 V2 = kA1(ZB) I_A1 - kA2(ZB) I_A2 + kB1(ZA) I_B1 - kB2(ZA) I_B2 + into_v2
        I_OUT = kB1(ZB) I_B1 - kB2(ZB) I_B2 + into_out

    Rows INP and INN are Kirchhoff times Rs, so that Rs = 0 holds each pin at its source.
    """
    s = net["s"]
    n = s.size
    channel = channel or {}
    unknown = set(channel) - {"a1", "a2", "b1", "b2"}
    if unknown:
        raise MeasurementError(f"no pair device {sorted(unknown)}")
    reach = {}
    for name in ("a1", "a2", "b1", "b2"):
        current = net[name]["b"] * np.asarray(channel.get(name, 0.0))
        reach[name] = {"p": current, "za": net[name]["za"] * current, "zb": net[name]["zb"] * current}
    right = np.zeros((n, 4), complex)
    right[:, 0] = vinp - net["rs"] * (reach["a1"]["p"] + reach["a2"]["p"])
    right[:, 1] = vinn - net["rs"] * (reach["b1"]["p"] + reach["b2"]["p"])
    right[:, 2] = reach["a1"]["za"] - reach["a2"]["za"] + into_v1
    right[:, 3] = reach["a1"]["zb"] - reach["a2"]["zb"] + reach["b1"]["za"] - reach["b2"]["za"] + into_v2
    x = np.linalg.solve(_system(net, s), right[..., None])[..., 0]
    vinp_node, vinn_node, v1, v2 = x.T
    out = net["b_zb"] * (vinn_node - v1) + reach["b1"]["zb"] - reach["b2"]["zb"] + into_out
    return {"inp": vinp_node, "inn": vinn_node, "v1": v1, "v2": v2, "out": out}


def transconductance(net):
    """I_OUT / vd with the balanced drive."""
    return solve(net, vinp=0.5, vinn=-0.5)["out"]


def poles(blocks, code):
    """Poles of the system with every element frozen at its value at the closed form's f0.

    det(Y + s C) is a quadratic in s (C1 and C2 are the only capacitances), found from its values at
    s = 0 and s = +-w0 and solved for its roots.
    """
    centre = nominal_f0(blocks, code)
    net = network(blocks, code, centre)
    w0 = 2 * math.pi * centre
    p0, plus, minus = (np.linalg.det(_system(net, np.array([s])))[0] for s in (0.0, w0, -w0))
    return np.roots([(plus + minus - 2 * p0) / (2 * w0 ** 2), (plus - minus) / (2 * w0), p0])


def check_stable(blocks, code):
    found = poles(blocks, code)
    if np.any(found.real > 0):
        worst = found[np.argmax(found.real)]
        raise MeasurementError(f"code {code}: the solved system is unstable, a pole at "
                               f"{worst.real:.4g} {worst.imag:+.4g}j rad/s (is a conveyor's gain negative?)")


# FIGURES
def _peak(function, low, high, rounds=4, points=33):
    """The x of the largest value of a vectorised function between low and high, by zooming grids."""
    for _ in range(rounds):
        x = np.linspace(low, high, points)
        top = int(np.argmax(function(x)))
        low, high = x[max(top - 1, 0)], x[min(top + 1, points - 1)]
    return (low + high) / 2


def _crossing(function, inside, outside, level, rounds=4, points=33):
    """The x between inside (above level) and outside (below it) where a vectorised function falls to
    level, by zooming grids."""
    for _ in range(rounds):
        x = np.linspace(inside, outside, points)
        first = int(np.argmax(function(x) <= level))
        inside, outside = x[first - 1], x[first]
    return (inside + outside) / 2


def _search_grid(blocks, code):
    centre = nominal_f0(blocks, code)
    curves = [blocks[name][key] for name in ("conveyor_a", "conveyor_b") for key in ("zx", "gain_za", "gain_zb")]
    low = max([centre / SPAN] + [curve[0, 0] for curve in curves])
    high = min([centre * SPAN] + [curve[-1, 0] for curve in curves])
    if not low < high:
        raise MeasurementError(f"code {code}: the conveyors' grids do not reach the f0 of the closed form "
                               f"({centre:.4g} Hz)")
    return np.geomspace(low, high, GRID_POINTS)


def f0_q(blocks, code):
    """f0 in Hz, Q and the peak transconductance in S of one code.

    f0 is the peak of |I_OUT / vd| of the solved system, found on a log grid around the closed form's f0
    and refined on finer grids in log f; Q is f0 over the -3 dB bandwidth of the same response, its
    edges refined the same way. The system's poles are checked first: a positive real part is
    refused as unstable.
    """
    check_stable(blocks, code)
    grid = _search_grid(blocks, code)
    gain = np.abs(transconductance(network(blocks, code, grid)))

    def magnitude(x):
        return np.abs(transconductance(network(blocks, code, np.exp(x))))

    top = int(np.argmax(gain))
    if top in (0, grid.size - 1):
        raise MeasurementError(f"code {code}: the response has no peak inside {grid[0]:.4g} to {grid[-1]:.4g} Hz")
    x = np.log(grid)
    x0 = _peak(magnitude, x[top - 1], x[top + 1])
    peak = float(magnitude(x0)[0])
    level = peak / math.sqrt(2)
    below = np.nonzero((gain < level) & (grid < grid[top]))[0]
    above = np.nonzero((gain < level) & (grid > grid[top]))[0]
    if below.size == 0 or above.size == 0:
        raise MeasurementError(f"code {code}: the response does not fall by 3 dB on both sides inside the grid")
    low = _crossing(magnitude, x0, x[below[-1]], level)
    high = _crossing(magnitude, x0, x[above[0]], level)
    f0 = math.exp(x0)
    return f0, f0 / (math.exp(high) - math.exp(low)), peak


def f0_codes(blocks):
    """f0 in Hz of every code of the table."""
    return {code: f0_q(blocks, code)[0] for code in sorted(blocks["codes"])}


def _db(ratio):
    return float(20 * np.log10(max(abs(ratio), 10 ** (FLOOR_DB / 20))))


def thd_mid(blocks, amplitude=0.25, code=MID_CODE):
    """THD in dB (HD2 alone) at a peak differential input amplitude (0.25 V, 0.5 Vpp) at f0, mid code.

    Each pair's differential current holds a residual h v_diff v_cm (h in A/V2 from the table), with
    v_diff = V_P - V_Y and the channel common mode v_cm = (V_P + V_Y) / 2 from the solved node voltages
    at f0: pair A has P = INP and Y = V2, pair B has P = INN and Y = V1. For phasors the 2 f0 term is
    h V_diff V_cm / 2. It enters as a current source across the channels, half into the VG1 device's X
    and half out of the VG2 device's, which in conveyor B (crossed gates) is X2 and X1, and is carried to
    OUT by the same nodal system solved at 2 f0. The two pairs' terms add as phasors over the
    fundamental at OUT. Left out: the copy paths and the X-node error (the short conveyor bench
    measures those), HD3 and higher, and the residual's own effect on the fundamental. A zero residual
    gives FLOOR_DB.
    """
    f0 = f0_q(blocks, code)[0]
    entry = _code(blocks, code)
    nodes = solve(network(blocks, code, f0), vinp=amplitude / 2, vinn=-amplitude / 2)
    vinp, vinn, v1, v2, out = (nodes[name][0] for name in ("inp", "inn", "v1", "v2", "out"))
    cm_a, cm_b = (vinp + v2) / 2, (vinn + v1) / 2
    second_a = entry["pair_a"]["h_a_v2"] * (vinp - v2) * cm_a / 2
    second_b = entry["pair_b"]["h_a_v2"] * (vinn - v1) * cm_b / 2
    net = network(blocks, code, 2 * f0)
    from_a = solve(net, channel={"a1": second_a / 2, "a2": -second_a / 2})["out"][0]
    from_b = solve(net, channel={"b2": second_b / 2, "b1": -second_b / 2})["out"][0]
    return {"thd_db": _db((from_a + from_b) / out), "hd2_a_dbc": _db(from_a / out),
            "hd2_b_dbc": _db(from_b / out), "f0_hz": f0, "out_peak_a": float(abs(out)),
            "cm_a_over_vd": float(abs(cm_a) / amplitude), "cm_b_over_vd": float(abs(cm_b) / amplitude)}


def noise(blocks, band=(1e5, 1e7), code=MID_CODE):
    """Output noise current in A rms over the band, in total and by group, at one code.

    - pair_a, pair_b: each device's channel thermal noise 4 k T g in A2/Hz as a current source across
      its channel, reaching its X by its share b and both Z outputs by that path's gains, carried to
      OUT by the solved system.
    - conveyor_a, conveyor_b: each conveyor's own noise at ZA and at ZB as the table gives it, carried to
      OUT from its Z node (conveyor B's ZB is OUT itself). ZA and ZB are taken as uncorrelated, which they
      are not quite: the devices that both copies share are counted once at each.
    Each density is integrated over the band by the trapezoid rule on NOISE_POINTS log steps. The
    temperature is the table's. Left out: the source resistors and the load.
    """
    low, high = band
    if not 0 < low < high:
        raise MeasurementError(f"a noise band must rise from a positive frequency, not {band}")
    f = np.geomspace(low, high, NOISE_POINTS)
    four_kt = 4 * BOLTZMANN * (blocks["temp_c"] + 273.15)
    net = network(blocks, code, f)
    from_v1 = solve(net, into_v1=1.0)["out"]
    from_v2 = solve(net, into_v2=1.0)["out"]
    a, b = blocks["conveyor_a"], blocks["conveyor_b"]
    densities = {}
    for side in ("a", "b"):
        densities[f"pair_{side}"] = sum(four_kt * net[f"{side}{path}"]["g"]
                                        * abs(solve(net, channel={f"{side}{path}": 1.0})["out"]) ** 2
                                        for path in (1, 2))
    densities["conveyor_a"] = (density(a["noise_za"], f, "conveyor_a noise_za") * abs(from_v1) ** 2
                               + density(a["noise_zb"], f, "conveyor_a noise_zb") * abs(from_v2) ** 2)
    densities["conveyor_b"] = (density(b["noise_za"], f, "conveyor_b noise_za") * abs(from_v2) ** 2
                               + density(b["noise_zb"], f, "conveyor_b noise_zb"))
    powers = {name: float(np.trapezoid(value, f)) for name, value in densities.items()}
    result = {f"{name}_a_rms": math.sqrt(power) for name, power in powers.items()}
    result["total_a_rms"] = math.sqrt(sum(powers.values()))
    return result


def largest_input(blocks, code):
    """The largest peak differential input at f0 before either conveyor's class-A X stage clips.

    Each device's peak current into its X is a (V_P - V_Y) from the solved node voltages (pair_parts);
    a conveyor clips when one of its devices reaches its IX. The result is the smaller of the two
    conveyors' limits, and which one sets it.
    """
    f0 = f0_q(blocks, code)[0]
    net = network(blocks, code, f0)
    nodes = solve(net, vinp=0.5, vinn=-0.5)
    limits = {}
    for side, across, ix in (("a", nodes["inp"][0] - nodes["v2"][0], blocks["cm_ref"]["ix_a_a"]),
                             ("b", nodes["inn"][0] - nodes["v1"][0], blocks["cm_ref"]["ix_b_a"])):
        peak = max(abs(net[f"{side}{path}"]["a"][0] * across) for path in (1, 2))
        limits[side] = float(ix / peak)
    side = min(limits, key=limits.get)
    return {"largest_input_v": limits[side], "limit_a_v": limits["a"], "limit_b_v": limits["b"],
            "clipped_by": side.upper()}


def code0_spread(blocks, sigma_offset_v):
    """Relative sigma of f0 at code 0 from an offset of VG1 - VG2 of sigma sigma_offset_v.

    sigma_offset_v is the sigma of VG1 - VG2 itself: two buffers, so sqrt(2) times one buffer's. Both
    pairs see the same offset, so with f0 ~ sqrt(G_A G_B)

        sigma(f0) / f0 = sigma_offset_v (S_A / G_A + S_B / G_B) / 2

    with G = g1 - g2 at code 0 and S its slope against VG1 - VG2 between code 0 and the next code of
    the table (code 1 when the bench gives it).
    """
    if not math.isfinite(sigma_offset_v) or sigma_offset_v < 0:
        raise MeasurementError(f"an offset sigma must be a finite positive number, not {sigma_offset_v!r}")
    above = [code for code in sorted(blocks["codes"]) if code > 0]
    zero, step = blocks["codes"][0], blocks["codes"][above[0]]
    if step["dvg_v"] == zero["dvg_v"]:
        raise MeasurementError(f"codes 0 and {above[0]} have the same VG1 - VG2")
    total = 0.0
    for side in ("pair_a", "pair_b"):
        g0 = zero[side]["g1_s"] - zero[side]["g2_s"]
        g1 = step[side]["g1_s"] - step[side]["g2_s"]
        total += (g1 - g0) / (step["dvg_v"] - zero["dvg_v"]) / g0
    return sigma_offset_v * total / 2


def agreement(model_f0, transistor_f0):
    """The worst |model - transistor| / transistor in percent over the transistor's codes, and its code."""
    if not transistor_f0:
        raise MeasurementError("no transistor f0 to compare with")
    worst = None
    for code, reference in transistor_f0.items():
        if code not in model_f0:
            raise MeasurementError(f"the model gives no f0 at code {code}")
        value = model_f0[code]
        if not (math.isfinite(value) and math.isfinite(reference)) or reference <= 0:
            raise MeasurementError(f"code {code}: f0 {value!r} against {reference!r} is not a comparison")
        error = 100 * abs(value - reference) / reference
        if worst is None or error > worst[0]:
            worst = (error, code)
    return {"f0_error_pct": worst[0], "f0_error_code": worst[1]}
