import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tables"))

import gmid  # noqa: E402
from gmid import TableError  # noqa: E402


def triode_current(vg, k, vt, vds, theta=0.0):
    overdrive = np.asarray(vg) - vt
    current = k * vds * (overdrive - vds / 2) * (1 - theta * overdrive)
    return np.where(overdrive > vds / 2, current, 0.0)


# K EXTRACTION
@pytest.mark.parametrize("k", [630e-6, 315e-6])
def test_triode_k_recovers_known_k(k):
    vg = np.arange(0.0, 3.3, 0.025)
    vds = 0.02
    extracted = gmid.triode_k(vg, triode_current(vg, k, 0.7, vds), vds)
    inside = vg > 0.9
    assert np.allclose(extracted[inside], k, rtol=1e-6)
    assert np.allclose(extracted[vg < 0.6], 0.0)


def test_triode_k_follows_mobility_reduction():
    vg = np.arange(0.0, 3.3, 0.01)
    vds = 0.01
    theta = 0.1
    extracted = gmid.triode_k(vg, triode_current(vg, 500e-6, 0.7, vds, theta), vds)
    point = np.argmin(np.abs(vg - 2.2))
    expected = 500e-6 * (1 - 2 * theta * 1.5 + theta * vds / 2)
    assert extracted[point] == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("vg, current, vds", [
    (np.array([0.0, 0.1]), np.array([0.0, 1e-6]), 0.02),
    (np.array([0.0, 0.1, 0.2]), np.array([0.0, np.nan, 1e-6]), 0.02),
    (np.array([0.2, 0.1, 0.0]), np.array([0.0, 1e-6, 2e-6]), 0.02),
    (np.array([0.0, 0.1, 0.2]), np.array([0.0, 1e-6, 2e-6]), 0.0),
])
def test_triode_k_rejects_bad_input(vg, current, vds):
    with pytest.raises(TableError):
        gmid.triode_k(vg, current, vds)


# VT EXTRACTION
@pytest.mark.parametrize("vt", [0.45, 0.95])
def test_threshold_voltage_recovers_known_vt(vt):
    vg = np.arange(0.0, 3.0, 0.001)
    vds = 0.1
    current = triode_current(vg, 600e-6, vt, vds, theta=0.15)
    assert gmid.threshold_voltage(vg, current, vds) == pytest.approx(vt, abs=5e-3)


def test_threshold_voltage_needs_conduction():
    vg = np.arange(0.0, 1.0, 0.01)
    with pytest.raises(TableError):
        gmid.threshold_voltage(vg, -triode_current(vg, 600e-6, 0.5, 0.05), 0.05)


# CROSS TERM FIT
def synthetic_pair(g, cross, vcm=1.15, span=0.3):
    grid = np.arange(vcm - span, vcm + span + 1e-9, 0.05)
    vp, vx = np.meshgrid(grid, grid, indexing="ij")
    d = vp - vx
    s = vp + vx - 2 * vcm
    current = g * d + cross * d * s + 3e-6 * d * s**2 - 40e-6 * d**3
    return vp.ravel(), vx.ravel(), current.ravel()


@pytest.mark.parametrize("cross", [-20e-6, 20e-6, 2e-6])
def test_pair_fit_recovers_cross_term_and_sign(cross):
    vp, vx, current = synthetic_pair(180e-6, cross)
    fit = gmid.pair_fit(vp, vx, current, 1.15)
    assert fit["g"] == pytest.approx(180e-6, rel=1e-6)
    assert fit["cross"] == pytest.approx(cross, rel=1e-6)
    assert fit["residual"] < 1e-12


def test_pair_fit_cross_term_is_not_the_gain():
    vp, vx, current = synthetic_pair(180e-6, 0.0)
    current = current + 10e-6 * (vp**2 - vx**2)
    fit = gmid.pair_fit(vp, vx, current, 1.15)
    assert fit["cross"] == pytest.approx(10e-6, rel=1e-6)
    assert fit["g"] == pytest.approx(180e-6 + 2 * 1.15 * 10e-6, rel=1e-6)


def test_pair_fit_needs_a_grid():
    vp = np.linspace(0.85, 1.45, 13)
    vx = np.full_like(vp, 1.15)
    with pytest.raises(TableError):
        gmid.pair_fit(vp, vx, 180e-6 * (vp - vx), 1.15)


def test_pair_fit_rejects_missing_value():
    vp, vx, current = synthetic_pair(180e-6, 5e-6)
    current[7] = np.nan
    with pytest.raises(TableError):
        gmid.pair_fit(vp, vx, current, 1.15)
    with pytest.raises(TableError):
        gmid.pair_fit(vp, vx[:-1], current, 1.15)


# NGSPICE OUTPUT
GOOD = """ v-sweep v(g) @n.xm1.nsg13_hv_nmos[ids]
 0.0 0.0 1.0e-12
 0.5 0.5 2.0e-6
"""


def test_read_wrdata_reads_named_columns(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text(GOOD)
    data = gmid.read_wrdata(path, ["v(g)", "@n.xm1.nsg13_hv_nmos[ids]"], 2)
    assert np.allclose(data["@n.xm1.nsg13_hv_nmos[ids]"], [1e-12, 2e-6])


@pytest.mark.parametrize("text, rows, column", [
    (GOOD, 3, "v(g)"),
    (GOOD.replace("2.0e-6", "nan"), 2, "v(g)"),
    (GOOD.replace("2.0e-6", "2.0e-6x"), 2, "v(g)"),
    (GOOD.replace(" 0.5 0.5 2.0e-6\n", " 0.5 0.5\n"), 2, "v(g)"),
    (GOOD, 2, "v(d)"),
    ("", 2, "v(g)"),
])
def test_read_wrdata_rejects_garbled_output(tmp_path, text, rows, column):
    path = tmp_path / "out.txt"
    path.write_text(text)
    with pytest.raises(TableError):
        gmid.read_wrdata(path, [column], rows)


def test_read_wrdata_rejects_missing_file(tmp_path):
    with pytest.raises(TableError):
        gmid.read_wrdata(tmp_path / "absent.txt", ["v(g)"], 1)


def test_generator_fails_without_models(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nowhere"))
    assert gmid.main(["--output", str(tmp_path)]) != 0
    assert not list(tmp_path.glob("*.csv"))


# COMMITTED TABLES
TABLES = ["gmid_nmos.csv", "gmid_pmos.csv", "vt.csv", "triode_k_pair.csv", "summary.csv"]


@pytest.mark.parametrize("name", TABLES)
def test_committed_table_is_whole(name):
    path = ROOT / "tables" / name
    lines = path.read_text().splitlines()
    assert lines[0] == gmid.BANNER
    width = len(lines[1].split(","))
    assert len(lines) > 3
    for line in lines[2:]:
        cells = line.split(",")
        assert len(cells) == width and all(cells)


def test_committed_tables_are_small():
    assert sum((ROOT / "tables" / name).stat().st_size for name in TABLES) < 500_000
