import copy
import json
import math

import numpy as np
import pytest

from tavdcc import model
from tavdcc.spectrum import MeasurementError

MID = 16


def dvg(code):
    return 0.05 + 0.01 * code


def table(g_a=1e-4, g_b=1e-4, c1=10e-12, c2=10e-12, rs=0.0, zx=0.0, ratio=4.0, ix=(5e-5, 5e-5), h=(0.0, 0.0),
          temp=27.0, conveyor_noise=0.0, gain=1.0, codes=(0, 1, 16, 31)):
    """A raw table: G = g1 - g2 at mid code, g1 + g2 = ratio G, G proportional to VG1 - VG2 over the codes."""
    def conveyor():
        return {"gain_za": gain, "gain_zb": gain, "rz_ohm": 1e15, "zx": [[1e3, zx, 0.0], [1e9, zx, 0.0]],
                "noise_za": [[1e3, conveyor_noise], [1e9, conveyor_noise]],
                "noise_zb": [[1e3, conveyor_noise], [1e9, conveyor_noise]]}

    def pair(g, cross):
        return {"g1_s": g * (ratio + 1) / 2, "g2_s": g * (ratio - 1) / 2, "h_a_v2": cross}

    entries = {str(code): {"dvg_v": dvg(code), "pair_a": pair(g_a * dvg(code) / dvg(MID), h[0]),
                           "pair_b": pair(g_b * dvg(code) / dvg(MID), h[1])} for code in codes}
    return {"corner": "tt", "temp_c": temp, "vdd_v": 3.3, "source_ohm": rs, "c1_f": c1, "c2_f": c2,
            "cm_ref": {"vcmo_v": 1.24, "ix_a_a": ix[0], "ix_b_a": ix[1]}, "codes": entries,
            "conveyor_a": conveyor(), "conveyor_b": conveyor()}


def blocks(**kwargs):
    return model.check_blocks(table(**kwargs))


def closed_den(s, g1, g2, c1, c2):
    return s * s * c1 * c2 + s * c1 * g1 + g1 * g2


# IDEAL BIQUAD
@pytest.mark.parametrize("g1, g2, c1, c2", [(1e-4, 1e-4, 15.4e-12, 12.6e-12), (2e-4, 0.7e-4, 8e-12, 20e-12),
                                            (0.7e-4, 2e-4, 20e-12, 8e-12)])
def test_ideal_conveyors_give_the_closed_forms(g1, g2, c1, c2):
    f0, q, peak = model.f0_q(blocks(g_a=g1, g_b=g2, c1=c1, c2=c2), MID)
    assert f0 == pytest.approx(math.sqrt(g1 * g2 / (c1 * c2)) / (2 * math.pi), rel=1e-3)
    assert q == pytest.approx(math.sqrt(g2 * c2 / (g1 * c1)), rel=1e-3)
    assert peak == pytest.approx(g2 * c2 / c1, rel=1e-3)


def test_twice_c1_lowers_f0_by_root_two():
    f0 = model.f0_q(blocks(c1=10e-12), MID)[0]
    assert f0 / model.f0_q(blocks(c1=20e-12), MID)[0] == pytest.approx(math.sqrt(2), rel=1e-3)


# SOURCE AND X IMPEDANCE
@pytest.mark.parametrize("zx", [10.0, 35.0])
def test_x_impedance_lowers_f0_as_derived(zx):
    g = 1e-3
    g1, g2 = 2.5 * g, 1.5 * g  # g1 + g2 = 4 G
    # Each device g / (1 + g Zx): both pairs fall alike, so f0 falls as G_eff / G and Q stays
    expected = (g1 / (1 + g1 * zx) - g2 / (1 + g2 * zx)) / g
    ideal = model.f0_q(blocks(g_a=g, g_b=g), MID)
    real = model.f0_q(blocks(g_a=g, g_b=g, zx=zx), MID)
    assert real[0] / ideal[0] == pytest.approx(expected, rel=2e-4)
    assert real[1] == pytest.approx(ideal[1], rel=1e-4)


@pytest.mark.parametrize("rs", [25.0, 50.0])
def test_source_resistance_gives_the_derived_poles(rs):
    # Equal pairs G, S = g1 + g2 = 4 G, C1 = C2 = C. With INP and INN behind Rs (INN also carrying the
    # currents of C1 and C2) the loop is s2 C2 + s C (alpha + G'') + G G'' with
    # G' = G / (1 + S Rs), G'' = G' / (1 + 2 Rs G'), alpha = G'' Rs (S + G)
    g, c = 1e-3, 10e-12
    s_sum = 4 * g
    g_one = g / (1 + s_sum * rs)
    g_two = g_one / (1 + 2 * rs * g_one)
    alpha = g_two * rs * (s_sum + g)
    expected = np.roots([c * c, c * (alpha + g_two), g * g_two])
    found = model.poles(blocks(g_a=g, g_b=g, c1=c, c2=c, rs=rs), MID)
    key = lambda roots: roots[np.argsort(roots.imag)]
    assert key(found) == pytest.approx(key(expected), rel=1e-6)
    # The response's peak sits near the poles' f0, which is 1 / sqrt(1 + Rs (S + 2 G)) of the ideal
    f0 = model.f0_q(blocks(g_a=g, g_b=g, c1=c, c2=c, rs=rs), MID)[0]
    assert f0 * 2 * math.pi * c / g == pytest.approx(1 / math.sqrt(1 + rs * (s_sum + 2 * g)), rel=0.01)


def test_source_resistance_holds_kirchhoff_at_inp_and_inn():
    data = blocks(g_a=1e-3, g_b=1.5e-3, c1=15e-12, c2=12e-12, rs=25.0, zx=5.0)
    net = model.network(data, MID, np.array([1e6, 5e6]))
    nodes = model.solve(net, vinp=0.5, vinn=-0.5)
    inp, inn, v1, v2 = (nodes[name] for name in ("inp", "inn", "v1", "v2"))
    s = net["s"]
    assert (0.5 - inp) / 25.0 == pytest.approx(net["a_sum"] * (inp - v2), rel=1e-9)
    leaving = net["b_sum"] * (inn - v1) + s * 15e-12 * (inn - v1) + s * 12e-12 * (inn - v2)
    assert (-0.5 - inn) / 25.0 == pytest.approx(leaving, rel=1e-9)


def test_no_source_or_x_impedance_leaves_f0():
    g = 1e-3
    assert model.pair_parts(2.5 * g, 0.0) == pytest.approx((2.5 * g, 1.0))
    f0 = model.f0_q(blocks(g_a=g, g_b=g, rs=0.0, zx=0.0), MID)[0]
    assert f0 == pytest.approx(g / (2 * math.pi * 10e-12), rel=1e-4)


# X PATHS
def with_paths(data, name, gain_za, gain_zb=None, zx=None, grid=(1e3, 1e9)):
    """A raw table whose conveyor has per-path curves: each argument a function of f giving (X1, X2)."""
    def rows(function):
        return [[f, *(part for value in function(f) for part in (value.real, value.imag))] for f in grid]
    data[name]["gain_za"] = rows(gain_za)
    data[name]["gain_zb"] = rows(gain_zb or gain_za)
    if zx:
        data[name]["zx"] = rows(zx)
    return data


@pytest.mark.parametrize("d", [0.01, -0.01])
def test_unequal_paths_pass_the_channel_sum_into_g(d):
    # k1 = 1 + d, k2 = 1 - d: pair A gives (1 + d) g1 - (1 - d) g2 = G + d S; pair B, its g1 device on
    # X2, gives (1 - d) g1 - (1 + d) g2 = G - d S. So G1 and G2 of the closed form swap with the sign of d
    g, c1, c2 = 1e-4, 15e-12, 12e-12
    data = table(g_a=g, g_b=g, c1=c1, c2=c2)
    for name in ("conveyor_a", "conveyor_b"):
        with_paths(data, name, lambda f: (1 + d + 0j, 1 - d + 0j))
    f0, q, _ = model.f0_q(model.check_blocks(data), MID)
    g_a, g_b = g + d * 4 * g, g - d * 4 * g
    assert f0 == pytest.approx(math.sqrt(g_a * g_b / (c1 * c2)) / (2 * math.pi), rel=1e-3)
    assert q == pytest.approx(math.sqrt(g_b * c2 / (g_a * c1)), rel=1e-3)


def test_a_lag_at_zb_of_a_takes_g_tau_off_c2():
    # Conveyor A's ZB late by tau: G_A exp(-s tau) at V2, whose -s G_A tau is a capacitance of -G_A tau
    g, c, tau = 1e-4, 10e-12, 2e-9
    data = table(g_a=g, g_b=g, c1=c, c2=c)
    lag = lambda f: (np.exp(-2j * np.pi * f * tau),) * 2
    with_paths(data, "conveyor_a", lambda f: (1 + 0j, 1 + 0j), lag, grid=list(np.geomspace(1e3, 1e8, 501)))
    f0 = model.f0_q(model.check_blocks(data), MID)[0]
    assert f0 == pytest.approx(g / (2 * math.pi * math.sqrt(c * (c - g * tau))), rel=2e-3)
    assert f0 > 1.009 * g / (2 * math.pi * c)


def test_each_x_has_its_own_impedance():
    g = 1e-3
    g1, g2 = 2.5 * g, 1.5 * g
    data = table(g_a=g, g_b=g)
    for name in ("conveyor_a", "conveyor_b"):
        with_paths(data, name, lambda f: (1 + 0j, 1 + 0j), zx=lambda f: (10 + 0j, 30 + 0j))
    found = model.check_blocks(data)
    net = model.network(found, MID, np.array([1e6]))
    # Pair A's VG1 device sits on X1, pair B's on X2
    assert net["a_za"][0] == pytest.approx(g1 / (1 + 10 * g1) - g2 / (1 + 30 * g2))
    assert net["b_za"][0] == pytest.approx(g2 / (1 + 10 * g2) - g1 / (1 + 30 * g1))


@pytest.mark.parametrize("spoil, words", [
    (lambda data: data["conveyor_a"].__setitem__("gain_za", [[1e3, 1.0, 0.0, 1.0], [1e9, 1.0, 0.0, 1.0]]),
     "gain_za must be a number or rows of 5"),
    (lambda data: data["conveyor_b"].__setitem__("gain_zb", [[1e3, 1.0, 0.0, -1.0, 0.0], [1e9, 1.0, 0.0, -1.0, 0.0]]),
     "swapped"),
    (lambda data: data["conveyor_a"].__setitem__("zx", [[1e9, 1.0, 0.0, 1.0, 0.0], [1e3, 1.0, 0.0, 1.0, 0.0]]),
     "rise"),
    (lambda data: data["conveyor_a"].__setitem__("zx", [[1e3, 1.0, 0.0, 1.0], [1e9, 1.0, 0.0, 1.0]]),
     "rows of 3"),
])
def test_path_curves_that_are_wrong_are_refused(spoil, words):
    data = table()
    spoil(data)
    with pytest.raises(MeasurementError, match=words):
        model.check_blocks(data)


def test_path_curve_outside_its_grid_is_refused():
    data = with_paths(table(), "conveyor_a", lambda f: (1 + 0j, 1 + 0j), grid=(1e5, 2e7))
    with pytest.raises(MeasurementError, match="outside"):
        model.paths(model.check_blocks(data)["conveyor_a"]["gain_za"], np.array([3e7]), "gain_za")


def test_x_impedance_outside_its_grid_is_refused():
    with pytest.raises(MeasurementError, match="outside"):
        model.x_impedance(blocks()["conveyor_a"], 2e9)


# NEGATIVE CONVEYOR GAIN
@pytest.mark.parametrize("name", ["conveyor_a", "conveyor_b"])
def test_a_negative_conveyor_gain_is_refused(tmp_path, name):
    data = table()
    data[name]["gain_za"] = data[name]["gain_zb"] = -0.998
    path = tmp_path / "model_blocks.json"
    path.write_text(json.dumps(data))
    with pytest.raises(MeasurementError, match="negative"):
        model.read_blocks(path)


@pytest.mark.parametrize("name", ["conveyor_a", "conveyor_b"])
def test_a_negative_conveyor_gain_is_unstable_and_gives_no_f0(name):
    swapped = blocks()
    for key in ("gain_za", "gain_zb"):
        swapped[name][key][:, [1, 3]] *= -0.998
    assert np.any(model.poles(swapped, MID).real > 0)
    for figure in (lambda: model.f0_q(swapped, MID), lambda: model.largest_input(swapped, MID),
                   lambda: model.thd_mid(swapped)):
        with pytest.raises(MeasurementError, match="unstable"):
            figure()


def test_ideal_poles_are_those_of_the_closed_form():
    g, c = 1e-4, 10e-12
    poles = model.poles(blocks(g_a=g, g_b=g, c1=c, c2=c), MID)
    # s^2 + s G / C + (G / C)^2: Q = 1
    expected = np.roots([1, g / c, (g / c) ** 2])
    assert poles[np.argsort(poles.imag)] == pytest.approx(expected[np.argsort(expected.imag)], rel=1e-6)


# TABLE
def write(path, data):
    path.write_text(json.dumps(data))
    return path


def test_read_blocks_of_a_good_table(tmp_path):
    found = model.read_blocks(write(tmp_path / "model_blocks.json", table()))
    assert sorted(found["codes"]) == [0, 1, 16, 31]
    assert found["codes"][16]["pair_a"]["g1_s"] == pytest.approx(2.5e-4)


def test_read_blocks_fails_on_a_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        model.read_blocks(tmp_path / "model_blocks.json")


def test_read_blocks_fails_on_garbled_json(tmp_path):
    text = json.dumps(table())
    (tmp_path / "model_blocks.json").write_text(text[: len(text) // 2])
    with pytest.raises(MeasurementError, match="not JSON"):
        model.read_blocks(tmp_path / "model_blocks.json")


def test_read_blocks_fails_without_code_31(tmp_path):
    with pytest.raises(MeasurementError, match="no code 31"):
        model.read_blocks(write(tmp_path / "model_blocks.json", table(codes=(0, 1, 16))))


@pytest.mark.parametrize("spoil, words", [
    (lambda data: data["codes"]["16"]["pair_b"].__setitem__("g2_s", float("nan")), "g2_s is not a finite"),
    (lambda data: data.__setitem__("c1_f", "15p"), "c1_f is not a finite"),
    (lambda data: data["conveyor_b"].pop("rz_ohm"), "no rz_ohm"),
    (lambda data: data.pop("cm_ref"), "no cm_ref"),
    (lambda data: data["conveyor_a"]["zx"][1].__setitem__(1, float("inf")), "not a finite"),
    (lambda data: data["codes"].__setitem__("32", data["codes"]["31"]), "no DAC code"),
    (lambda data: data["codes"]["0"]["pair_a"].__setitem__("g2_s", 1.0), "G = g1 - g2 must be positive"),
])
def test_read_blocks_names_what_is_wrong(tmp_path, spoil, words):
    data = copy.deepcopy(table())
    spoil(data)
    (tmp_path / "model_blocks.json").write_text(json.dumps(data))
    with pytest.raises(MeasurementError, match=words):
        model.read_blocks(tmp_path / "model_blocks.json")


# AGREEMENT
@pytest.mark.parametrize("transistor", [{0: 1.0e6, 16: 2.0e6, 31: 4.0e6}, {31: 4.0e6, 16: 2.0e6, 0: 1.0e6}])
def test_agreement_picks_the_worst_code_first(transistor):
    found = model.agreement({0: 1.05e6, 16: 2.02e6, 31: 3.96e6}, transistor)
    assert found == {"f0_error_pct": pytest.approx(5.0), "f0_error_code": 0}


@pytest.mark.parametrize("transistor", [{0: 1.0e6, 16: 2.0e6, 31: 4.0e6}, {31: 4.0e6, 16: 2.0e6, 0: 1.0e6}])
def test_agreement_picks_the_worst_code_last(transistor):
    found = model.agreement({0: 1.01e6, 16: 2.02e6, 31: 3.6e6}, transistor)
    assert found == {"f0_error_pct": pytest.approx(10.0), "f0_error_code": 31}


def test_agreement_fails_on_a_missing_or_garbled_code():
    with pytest.raises(MeasurementError):
        model.agreement({0: 1e6}, {0: 1e6, 31: 4e6})
    with pytest.raises(MeasurementError):
        model.agreement({0: float("nan")}, {0: 1e6})
    with pytest.raises(MeasurementError):
        model.agreement({}, {})


# LARGEST INPUT
@pytest.mark.parametrize("ix, side", [((3e-5, 6e-5), "A"), ((6e-5, 3e-5), "B")])
def test_largest_input_is_the_smaller_limit_in_either_order(ix, side):
    g = 1e-4
    found = model.largest_input(blocks(g_a=g, g_b=g, ix=ix), MID)
    # Equal pairs and capacitors: each pair's channel sees |vd| at f0, its VG1 device carries 2.5 G |vd|
    assert found["limit_a_v"] == pytest.approx(ix[0] / (2.5 * g), rel=1e-3)
    assert found["limit_b_v"] == pytest.approx(ix[1] / (2.5 * g), rel=1e-3)
    assert found["largest_input_v"] == pytest.approx(3e-5 / (2.5 * g), rel=1e-3)
    assert found["clipped_by"] == side


# CODE 0 SPREAD
def test_code0_spread_of_g_proportional_to_the_gate_difference():
    # G = K (VG1 - VG2) in both pairs: sigma(f0) / f0 = sigma / (VG1 - VG2 at code 0)
    assert model.code0_spread(blocks(), 1e-3) == pytest.approx(1e-3 / dvg(0))
    assert model.code0_spread(blocks(), 2e-3) == pytest.approx(2e-3 / dvg(0))


# THD
@pytest.mark.parametrize("h", [(2e-6, 0.0), (0.0, 2e-6), (2e-6, 1e-6), (2e-6, -1e-6)])
def test_thd_of_the_pairs_is_the_closed_form(h):
    g1, g2, c1, c2, amplitude = 1e-4, 1.5e-4, 15.4e-12, 12.6e-12, 0.25
    found = model.thd_mid(blocks(g_a=g1, g_b=g2, c1=c1, c2=c2, h=h), amplitude)
    s = 1j * math.sqrt(g1 * g2 / (c1 * c2))
    u2 = g1 * (g2 + s * c1) / closed_den(s, g1, g2, c1, c2) * amplitude
    u1 = g1 * (amplitude - u2) / (s * c1)
    vinp, vinn = amplitude / 2, -amplitude / 2
    v1, v2 = u1 + vinn, u2 + vinn
    # Pair A into conveyor A's X; pair B into conveyor B's X with the other sign (crossed gates)
    second_a = h[0] * (vinp - v2) * (vinp + v2) / 2 / 2
    second_b = -h[1] * (vinn - v1) * (vinn + v1) / 2 / 2
    den = closed_den(2 * s, g1, g2, c1, c2)
    to_out_a = g2 * 2 * s * c2 / den
    to_out_b = (4 * s * s * c1 * c2 + 2 * s * c1 * g1) / den
    fundamental = g2 * c2 / c1 * amplitude
    expected = abs(second_a * to_out_a + second_b * to_out_b) / fundamental
    assert found["thd_db"] == pytest.approx(20 * math.log10(expected), abs=0.01)
    if h[1] == 0:
        assert found["hd2_b_dbc"] == model.FLOOR_DB


def test_channel_common_modes_of_the_plan():
    # At Q = 1: 0.71 |vd| in pair A, none in pair B
    h = 2e-6
    equal = model.thd_mid(blocks(h=(h, h)))
    assert equal["cm_a_over_vd"] == pytest.approx(math.sqrt(0.5), rel=1e-3)
    assert equal["cm_b_over_vd"] < 1e-6 and equal["hd2_b_dbc"] < -150


def test_no_cross_term_gives_no_hd2():
    assert model.thd_mid(blocks(h=(0.0, 0.0)))["thd_db"] <= -199


@pytest.mark.parametrize("h", [(2e-6, 0.0), (0.0, 2e-6), (2e-6, -1e-6)])
def test_twice_the_cross_term_or_the_amplitude_adds_6_db(h):
    # Unequal pairs, so that pair B has a channel common mode too
    shape = {"g_a": 1e-4, "g_b": 1.5e-4, "c1": 15.4e-12, "c2": 12.6e-12, "rs": 25.0, "zx": 10.0}
    base = model.thd_mid(blocks(h=h, **shape))["thd_db"]
    assert base > -120
    twice_h = model.thd_mid(blocks(h=(2 * h[0], 2 * h[1]), **shape))["thd_db"]
    twice_amplitude = model.thd_mid(blocks(h=h, **shape), amplitude=0.5)["thd_db"]
    assert twice_h - base == pytest.approx(20 * math.log10(2), abs=1e-3)
    assert twice_amplitude - base == pytest.approx(20 * math.log10(2), abs=1e-3)


# NOISE
@pytest.mark.parametrize("g_a, g_b", [(1e-4, 1.5e-4), (1.5e-4, 1e-4)])
def test_pair_noise_is_the_band_integral_of_the_closed_form(g_a, g_b):
    c1, c2, temp, band = 15.4e-12, 12.6e-12, 85.0, (1e5, 1e7)
    found = model.noise(blocks(g_a=g_a, g_b=g_b, c1=c1, c2=c2, temp=temp), band)
    f = np.linspace(band[0], band[1], 200001)
    s = 2j * np.pi * f
    den = closed_den(s, g_a, g_b, c1, c2)
    to_out_a = g_b * s * c2 / den  # pair A's current into conveyor A's X, copied to V1 and V2
    to_out_b = (s * s * c1 * c2 + s * c1 * g_a) / den  # pair B's, copied to V2 and OUT
    four_kt = 4 * 1.380649e-23 * (temp + 273.15)
    power_a = np.trapezoid(four_kt * 4 * g_a * abs(to_out_a) ** 2, f)
    power_b = np.trapezoid(four_kt * 4 * g_b * abs(to_out_b) ** 2, f)
    assert found["pair_a_a_rms"] == pytest.approx(math.sqrt(power_a), rel=0.01)
    assert found["pair_b_a_rms"] == pytest.approx(math.sqrt(power_b), rel=0.01)
    assert found["total_a_rms"] == pytest.approx(math.sqrt(power_a + power_b), rel=0.01)
    assert found["conveyor_a_a_rms"] == 0 and found["conveyor_b_a_rms"] == 0


def test_conveyor_b_zb_noise_reaches_out_unshaped():
    # A white density at every Z: conveyor B's ZB alone is the band times the density
    found = model.noise(blocks(conveyor_noise=1e-24), (1e5, 1e7))
    assert found["conveyor_b_a_rms"] >= math.sqrt(1e-24 * (1e7 - 1e5))
    assert found["conveyor_a_a_rms"] > 0


def test_noise_refuses_a_band_outside_the_tables():
    with pytest.raises(MeasurementError, match="outside"):
        model.noise(blocks(), (1e2, 1e7))
