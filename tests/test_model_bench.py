import json
import shutil
import types
from pathlib import Path

import numpy as np
import pytest

import tavdcc
from tavdcc import model_bench
from tavdcc.spectrum import MeasurementError

CASES = Path(__file__).parent / "cases" / "model_bench"


@pytest.fixture
def folder(tmp_path):
    """A copy of the known block files, to break one at a time."""
    copy = tmp_path / "run"
    shutil.copytree(CASES, copy)
    return copy


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


# TABLE FROM KNOWN FILES
def test_blocks_known_values(folder):
    table = model_bench.blocks(folder, "tt", 27, 3.3)
    assert (table["corner"], table["temp_c"], table["vdd_v"], table["source_ohm"]) == ("tt", 27.0, 3.3, 25.0)
    # V1: units, wire, clamps, ZA of A, Y of B; V2: units, wire, clamps, ZB of A, ZA of B, Y of A
    assert table["c1_f"] == pytest.approx(14e-12 + 60e-15 + 50e-15 + 80e-15 + 15e-15, rel=1e-6)
    assert table["c2_f"] == pytest.approx(12e-12 + 60e-15 + 40e-15 + 85e-15 + 90e-15 + 16e-15, rel=1e-6)
    # cm_ref at mid code; each code's VCMO beside its pairs
    # The pins' 40 and 30 uA times the conveyor's X bias ratio of 4
    assert table["cm_ref"] == pytest.approx({"vcmo_v": 1.25, "ix_a_a": 160e-6, "ix_b_a": 120e-6})
    assert table["codes"]["0"]["vcmo_v"] == pytest.approx(1.314)
    assert table["codes"]["31"]["vcmo_v"] == pytest.approx(1.19)
    assert sorted(table["codes"], key=int) == [str(code) for code in range(32)]
    assert table["codes"]["0"]["dvg_v"] == pytest.approx(0.05)
    assert table["codes"]["31"]["dvg_v"] == pytest.approx(0.36)
    assert table["codes"]["16"]["pair_a"] == pytest.approx({"g1_s": 660e-6, "g2_s": 300e-6, "h_a_v2": 2e-6})
    assert table["codes"]["31"]["pair_b"] == pytest.approx({"g1_s": 710e-6, "g2_s": 200e-6, "h_a_v2": -50e-6})
    a, b = table["conveyor_a"], table["conveyor_b"]
    # Each path at 1 MHz: f, X1 then X2, real and imaginary
    assert a["gain_za"][1] == pytest.approx([1e6, 0.998, -0.01, 1.0, -0.004])
    assert a["gain_zb"][1] == pytest.approx([1e6, 0.997, -0.01, 0.999, -0.004])
    assert b["gain_za"][1] == pytest.approx([1e6, 0.996, -0.01, 0.998, -0.004])
    assert b["gain_zb"][-1] == pytest.approx([2e7, 0.999, -0.2, 1.001, -0.08])
    # The lesser Z pin of each
    assert (a["rz_ohm"], b["rz_ohm"]) == pytest.approx((1e6, 1.2e6))
    # X2's voltage per 1 A drawn out of it, turned into its impedance
    assert a["zx"][1] == pytest.approx([1e6, 5.0, 3.0, 5.5, 3.5])
    assert b["zx"][-1] == pytest.approx([2e7, 6.0, 80.0, 6.5, 90.0])
    # Own noise only: the pair and the bench's resistor are left out
    assert [row[1] for row in a["noise_za"]] == pytest.approx([1e-22] * 3)
    assert [row[1] for row in b["noise_zb"]] == pytest.approx([4e-22] * 3)


def test_written_table_reads_back(folder):
    table = model_bench.blocks(folder, "ss_hot", 85, 3.0)
    path = model_bench.write_blocks(folder / "model_blocks.json", table)
    data = json.loads(path.read_text())
    assert "tavdcc.model_bench" in data["generated"]
    assert data["codes"]["16"]["pair_b"]["g1_s"] == pytest.approx(560e-6)
    assert data["conveyor_b"]["noise_za"][0] == pytest.approx([1e5, 4e-22])


def test_the_table_reads_back_into_the_model(folder):
    from tavdcc import model
    path = model_bench.write_blocks(folder / "model_blocks.json", model_bench.blocks(folder, "tt", 27, 3.3))
    found = model.read_blocks(path)
    one, two = model.paths(found["conveyor_a"]["gain_za"], np.array([1e6]), "gain_za")
    assert (one[0], two[0]) == pytest.approx((0.998 - 0.01j, 1.0 - 0.004j))
    one, two = model.x_impedance(found["conveyor_b"], np.array([1e6]))
    assert (one[0], two[0]) == pytest.approx((6 + 4j, 6.5 + 4.5j))


@pytest.mark.parametrize("name", ["model_conveyor_x1.txt", "model_conveyor_x2.txt"])
def test_negative_gain_reaches_the_table_and_is_refused(folder, name):
    lines = (folder / name).read_text().splitlines()
    swapped = []
    for line in lines:
        words = line.split()
        words[1] = f"{-float(words[1]):.6e}"
        words[2] = f"{-float(words[2]):.6e}"
        swapped.append(" ".join(words))
    (folder / name).write_text("\n".join(swapped) + "\n")
    table = model_bench.blocks(folder, "tt", 27, 3.3)
    column = 1 if name.endswith("x1.txt") else 3
    assert table["conveyor_a"]["gain_za"][1][column] < 0
    assert table["conveyor_b"]["gain_za"][1][column] > 0
    from tavdcc import model
    with pytest.raises(MeasurementError, match="swapped"):
        model.read_blocks(model_bench.write_blocks(folder / "model_blocks.json", table))


def test_path_runs_on_two_sweeps_fail(folder):
    edit(folder / "model_conveyor_x2.txt", "1.000000e+06", "1.100000e+06")
    with pytest.raises(MeasurementError, match="one sweep"):
        model_bench.blocks(folder, "tt", 27, 3.3)


def test_path_runs_short_of_the_band_fail(folder):
    path = folder / "model_conveyor_x1.txt"
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines()[:2]))
    with pytest.raises(MeasurementError, match="cover"):
        model_bench.blocks(folder, "tt", 27, 3.3)


# MISSING OR GARBLED INPUT
@pytest.mark.parametrize("name", ["model_dac.txt", "model_cm_ref.txt", "model_pair.txt", "model_caps.txt",
                                  "model_conveyor_op.txt", "model_conveyor_x1.txt", "model_conveyor_x2.txt",
                                  "model_conveyor_yza.txt", "model_conveyor_yy.txt", "model_noise_zb_b.txt",
                                  "model_core_devices.txt"])
def test_missing_file_fails(folder, name):
    (folder / name).unlink()
    with pytest.raises(MeasurementError):
        model_bench.blocks(folder, "tt", 27, 3.3)


@pytest.mark.parametrize("name, old, new", [
    ("model_dac.txt", "16 2.91 2.7", "16 2.91 two"),
    ("model_dac.txt", "16 2.91 2.7", "16 2.91 nan"),
    ("model_pair.txt", "17 0.00066 0.0003 2E-06", "17 0.00066 0.0003"),
    ("model_cm_ref.txt", "16 1.25 1.55", "16 1.25 x1.55"),
    ("model_cm_ref.txt", "16 1.25 1.55", "15 1.25 1.55"),
    ("model_caps.txt", "1.0e+06 0.0", "1.0e+06 zero"),
    ("model_conveyor_x1.txt", "1.000000e+06 5.000000e+00", "1.000000e+06 5.0.0"),
    ("model_conveyor_x2.txt", "1.000000e+06 1.000000e+00", "1.000000e+06 one"),
])
def test_garbled_line_fails(folder, name, old, new):
    edit(folder / name, old, new)
    with pytest.raises(MeasurementError):
        model_bench.blocks(folder, "tt", 27, 3.3)


def drop_line(path, start):
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if not line.startswith(start)))


# A block table damaged one way at a time, and what the failure must say
DAMAGED = {
    "missing code": (lambda folder: drop_line(folder / "model_dac.txt", "31 "), "lines"),
    "code twice": (lambda folder: edit(folder / "model_dac.txt", "31 3.06", "30 3.06"), "once each"),
    "missing pair setting": (lambda folder: drop_line(folder / "model_pair.txt", "64 "), "lines"),
    "pair without positive conductance": (lambda folder: edit(folder / "model_pair.txt", "17 0.00066 0.0003",
                                                              "17 0.0002 0.0003"), "pair_a at code 16"),
}


@pytest.mark.parametrize("damage", DAMAGED)
def test_damaged_block_table_fails(folder, damage):
    spoil, said = DAMAGED[damage]
    spoil(folder)
    with pytest.raises(MeasurementError, match=said):
        model_bench.blocks(folder, "tt", 27, 3.3)


def test_x_off_its_operating_point_fails(folder):
    (folder / "model_conveyor_op.txt").write_text("0.001 0.2 -0.001 -0.001\n")
    with pytest.raises(MeasurementError, match="not held"):
        model_bench.blocks(folder, "tt", 27, 3.3)


def test_noise_that_does_not_add_up_fails(folder):
    path = folder / "model_noise_za_a.txt"
    lines = path.read_text().splitlines()
    words = lines[2].split()
    words[-1] = f"{2 * float(words[-1]):.10e}"
    lines[2] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="add up"):
        model_bench.blocks(folder, "tt", 27, 3.3)


def test_gain_outside_the_sweep_fails():
    frequency = np.array([2e6, 3e6])
    with pytest.raises(MeasurementError, match="misses"):
        model_bench.at_frequency(frequency, np.array([1.0 + 0j, 1.0 + 0j]), 1e6)


def test_gain_interpolated_in_log_frequency():
    frequency = np.array([1e5, 1e7])
    value = model_bench.at_frequency(frequency, np.array([1.0 + 2j, 3.0 + 4j]), 1e6)
    assert value == pytest.approx(2.0 + 3j)


# DECK INPUTS
def test_pair_include_gives_each_setting_its_code_vcmo(folder):
    levels = model_bench.read_dac(folder / "model_dac.txt")
    references = model_bench.read_cm_ref(folder / "model_cm_ref.txt")
    text = model_bench.pair_include(folder, levels, references).read_text()
    cm = [float(word) for word in text.split("set cm = (")[1].split(")")[0].split()]
    assert len(cm) == 64
    # Pair A at codes 0 to 31, then pair B at the same codes
    assert (cm[0], cm[16], cm[31], cm[32], cm[63]) == pytest.approx((1.314, 1.25, 1.19, 1.314, 1.19))
    gates = model_bench.gates_include(folder, levels).read_text()
    assert "set vg1 = ( 2.75 2.76" in gates and gates.count("set vg") == 2



def test_pair_levels_a_then_b(folder):
    levels = model_bench.read_dac(folder / "model_dac.txt")
    gate1, gate2 = model_bench.pair_levels(levels)
    assert len(gate1) == len(gate2) == 64
    assert (gate1[0], gate2[0], gate1[32], gate2[32]) == pytest.approx((2.85, 2.8, 2.65, 2.6))
    assert gate1[63] == pytest.approx(3.06 - 0.1)


# FIGURES BESIDE THE FILTER'S
def stub_model():
    """A model of known answers in the forms the model gives them."""
    f0 = {0: 0.5e6, 16: 2.0e6, 31: 3.3e6}
    return types.SimpleNamespace(
        read_blocks=lambda path: {"path": path},
        f0_q=lambda blocks, code: (f0[code], 1.01 if code == 16 else 0.9, 1e-4),
        agreement=lambda model, filter: {"f0_error_pct": max(100 * abs(model[c] - filter[c]) / filter[c]
                                                             for c in filter), "f0_error_code": 0},
        thd_mid=lambda blocks: {"thd_db": -55.0},
        noise=lambda blocks: {"total_a_rms": 40e-9})


def test_compare_labels_model_and_filter(monkeypatch):
    monkeypatch.setattr(tavdcc, "model", stub_model(), raising=False)
    filter_figures = {0: 0.49e6, 16: 2.0e6, 31: 3.3e6, "q": 1.0, "thd_db": -54.0, "noise_a": 50e-9}
    figures = model_bench.compare(Path("model_blocks.json"), filter_figures)
    assert figures["f0_error_pct"] == pytest.approx(100 * 0.01 / 0.49)
    assert figures["model_f0_code0_mhz"] == pytest.approx(0.5)
    assert figures["transistor_f0_code0_mhz"] == pytest.approx(0.49)
    assert figures["model_f0_code31_mhz"] == pytest.approx(3.3)
    assert (figures["model_q_mid"], figures["transistor_q_mid"]) == pytest.approx((1.01, 1.0))
    assert (figures["model_thd_db"], figures["transistor_thd_db"]) == pytest.approx((-55.0, -54.0))
    assert (figures["model_noise_na"], figures["transistor_noise_na"]) == pytest.approx((40.0, 50.0))


def test_model_figure_missing_fails():
    with pytest.raises(MeasurementError, match="thd_db"):
        model_bench.figure({"hd2": -50.0}, "thd_db")
    assert model_bench.figure((3.0, 4.0), "f0") == 3.0


def test_x_bias_ratio_of_the_cell_and_of_a_garbled_one(tmp_path):
    assert model_bench.x_bias_ratio() == pytest.approx(4.0)
    cell = tmp_path / "dccii.spice"
    cell.write_text("XMix_diode IX IX RIX VDD sg13_hv_pmos w=8.5u l=1u ng=1\nXMix1 X1 IX RIX1 VDD sg13_hv_pmos w=17u l=1u ng=2\n")
    assert model_bench.x_bias_ratio(cell) == pytest.approx(2.0)
    cell.write_text("XMix1 X1 IX RIX1 VDD sg13_hv_pmos w=17u l=1u ng=2\n")
    with pytest.raises(MeasurementError):
        model_bench.x_bias_ratio(cell)
    with pytest.raises(MeasurementError):
        model_bench.x_bias_ratio(tmp_path / "none.spice")
