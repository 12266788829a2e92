import numpy as np
import pytest

from tavdcc import conveyor_hd
from tavdcc.conveyor_hd import NODES, PINS, drive, loop_to_out, measure, phasors, read_include, sine
from tavdcc.spectrum import MeasurementError

F0 = 2.0e6


def grid(periods=18, points=300):
    return np.linspace(0, periods / F0, periods * points + 1)


# PHASORS
def test_phasors_of_a_known_sine():
    time = grid()
    signal = 1.2 + 0.25 * np.sin(2 * np.pi * F0 * time + np.radians(30)) + 0.01 * np.cos(4 * np.pi * F0 * time)
    result = phasors(time, signal, F0)
    assert result[0].real == pytest.approx(1.2, abs=1e-4)
    amplitude, phase = sine(result[1])
    assert amplitude == pytest.approx(0.25, rel=1e-3)
    assert phase == pytest.approx(30, abs=0.1)
    assert abs(result[2]) == pytest.approx(0.01, rel=1e-2)
    assert np.angle(result[2]) == pytest.approx(0, abs=1e-2)


def test_phasors_need_the_whole_window():
    time = np.linspace(0, 4 / F0, 1000)
    with pytest.raises(MeasurementError):
        phasors(time, np.sin(2 * np.pi * F0 * time), F0)


# LOOP MODEL
TRANSFER = {"za_a": -1.1e-4 + 2e-6j, "zb_a": -1.1e-4 + 2e-6j, "za_b": 1.0e-4 - 1e-6j, "zb_b": 1.0e-4 - 1e-6j}
UNIT = 1j * 2 * np.pi * 2 * F0 * 3.5e-12


def test_loop_passes_the_output_pin_straight():
    errors = {pin: 0j for pin in PINS}
    errors["zb_b"] = 1e-7
    assert loop_to_out(errors, TRANSFER, UNIT) == pytest.approx(1e-7)


def test_loop_carries_conveyor_a_to_out():
    load = conveyor_hd.UNITS * UNIT
    errors = {pin: 0j for pin in PINS}
    errors["za_a"] = 1e-7
    # Closed form of the two-node loop for an error into V1 alone
    v1 = 1e-7 * (load - TRANSFER["zb_a"]) / (load * (load - TRANSFER["zb_a"]) - TRANSFER["za_a"] * TRANSFER["za_b"])
    assert loop_to_out(errors, TRANSFER, UNIT) == pytest.approx(TRANSFER["zb_b"] * v1)
    swapped = dict(TRANSFER, za_b=-TRANSFER["za_b"])
    assert abs(loop_to_out(errors, swapped, UNIT) - TRANSFER["zb_b"] * v1) > 0.1 * abs(TRANSFER["zb_b"] * v1)


# DRIVE FROM A THD RUN
def write_nodes(folder, source=0.125, v2=(0.3, -64.0), v1=(0.145, -7.0)):
    time = grid()
    wave = lambda amplitude, phase: amplitude * np.sin(2 * np.pi * F0 * time + np.radians(phase))
    columns = {name: np.full(time.size, 1.0) for name in NODES}
    columns["source"] = wave(source, 0)
    columns["vcmo"] = np.full(time.size, 1.24)
    columns["v2"] = 1.245 + wave(*v2)
    columns["v1"] = 1.237 + wave(*v1)
    columns["out"] = np.full(time.size, 1.65)
    columns["out_current"] = wave(45e-6, 10) + 0.3e-6 * np.cos(4 * np.pi * F0 * time)
    header = "time " + " ".join(NODES)
    np.savetxt(folder / "thd_nodes.txt", np.column_stack([time] + [columns[name] for name in NODES]), header=header, comments="")
    (folder / "thd_fin.txt").write_text(f"{F0:.0f}\n")


def test_drive_from_known_nodes(tmp_path):
    write_nodes(tmp_path)
    params = drive(tmp_path)
    assert params["f0"] == F0
    assert params["p_a_amp"] == pytest.approx(0.125, rel=1e-3)
    assert params["p_a_phase"] == pytest.approx(0, abs=0.1)
    assert params["p_b_phase"] % 360 == pytest.approx(180, abs=0.1)
    assert params["y_a_amp"] == pytest.approx(0.3, rel=1e-3)
    assert params["y_a_phase"] == pytest.approx(-64, abs=0.1)
    assert params["y_b_amp"] == pytest.approx(0.145, rel=1e-3)
    assert params["za_a_dc"] == pytest.approx(1.237, abs=1e-4)
    assert params["zb_a_dc"] == pytest.approx(1.245, abs=1e-4)
    assert params["zb_b_dc"] == pytest.approx(1.65, abs=1e-4)
    second = complex(params["out_2f0_re"], params["out_2f0_im"])
    assert abs(second) == pytest.approx(0.3e-6, rel=1e-2)


def test_drive_fails_on_a_garbled_node_file(tmp_path):
    write_nodes(tmp_path)
    lines = (tmp_path / "thd_nodes.txt").read_text().splitlines()
    (tmp_path / "thd_nodes.txt").write_text("\n".join([lines[0]] + [" ".join(line.split()[:-1]) for line in lines[1:]]))
    with pytest.raises(MeasurementError):
        drive(tmp_path)


def test_drive_include_round_trip(tmp_path):
    write_nodes(tmp_path)
    params = drive(tmp_path)
    path = tmp_path / "drive.inc"
    path.write_text(conveyor_hd.include_text(params, "a known-answer case"))
    assert read_include(path)["y_a_phase"] == pytest.approx(params["y_a_phase"])
    path.write_text(".param f0 = 2e6\n")
    with pytest.raises(MeasurementError):
        read_include(path)


def test_no_drive_for_an_unknown_corner():
    with pytest.raises(MeasurementError):
        conveyor_hd.include_for("nokit_corner")


# MEASURE FROM BENCH FILES
def write_bench(folder, copy_a=0.2e-6, x_b=0.1e-6, z_sign=(-1, -1, 1, 1)):
    """Pair currents of 50 uA at f0; pair A's ideal residual 0.3 uA at 2 f0, B's X error and A's copy error given."""
    frequency = np.array([2 * F0])
    response = [TRANSFER[pin] for pin in PINS] + [-UNIT]
    np.savetxt(folder / "conveyor_hd_ac.txt", np.column_stack([frequency] + [part for value in response for part in (np.array([value.real]), np.array([value.imag]))]),
               header="frequency", comments="")
    time = grid()
    fundamental = 50e-6 * np.sin(2 * np.pi * F0 * time)
    second = lambda amplitude: amplitude * np.cos(4 * np.pi * F0 * time)
    ideal_a = fundamental + second(0.3e-6)
    ideal_b = fundamental
    pair_a = ideal_a
    pair_b = ideal_b + second(x_b)
    z = [z_sign[0] * pair_a + second(copy_a), z_sign[1] * pair_a + second(copy_a), z_sign[2] * pair_b, z_sign[3] * pair_b]
    np.savetxt(folder / "conveyor_hd_tran.txt", np.column_stack([time] + z + [pair_a, pair_b, ideal_a, ideal_b]), header="time", comments="")


PARAMS = {"f0": F0, "out_f0_re": 0.0, "out_f0_im": -50e-6, "out_2f0_re": 0.1e-6, "out_2f0_im": 0.0}


def test_measure_splits_the_terms(tmp_path):
    write_bench(tmp_path)
    figures = measure(tmp_path, PARAMS)
    assert figures["hd2_za_b_dbc"] == pytest.approx(20 * np.log10(0.1 / 50), abs=0.05)
    assert figures["hd2_zb_b_dbc"] == pytest.approx(20 * np.log10(0.1 / 50), abs=0.05)
    assert figures["hd2_za_a_dbc"] == pytest.approx(20 * np.log10(abs(-0.3 + 0.2) / 50), abs=0.05)
    # B's X error reaches OUT straight through ZB and through V2
    errors = {pin: 0j for pin in PINS}
    errors["za_b"] = errors["zb_b"] = 0.1e-6
    assert figures["hd2_b_x_node_dbc"] == pytest.approx(20 * np.log10(abs(loop_to_out(errors, TRANSFER, UNIT)) / 50e-6), abs=0.05)
    assert figures["hd2_b_copy_dbc"] < -200
    assert figures["hd2_filter_dbc"] == pytest.approx(20 * np.log10(0.1 / 50), abs=0.01)
    # Pair A's residual and A's copy error take opposite signs at its pins
    errors = {pin: 0j for pin in PINS}
    errors["za_a"] = errors["zb_a"] = -0.3e-6
    assert figures["hd2_a_pair_dbc"] == pytest.approx(20 * np.log10(abs(loop_to_out(errors, TRANSFER, UNIT)) / 50e-6), abs=0.05)
    errors["za_a"] = errors["zb_a"] = 0.2e-6
    assert figures["hd2_a_copy_dbc"] == pytest.approx(20 * np.log10(abs(loop_to_out(errors, TRANSFER, UNIT)) / 50e-6), abs=0.05)


def test_measure_refuses_a_conveyor_gain_far_from_one(tmp_path):
    write_bench(tmp_path, z_sign=(-1, -1, 2, 2))
    with pytest.raises(MeasurementError):
        measure(tmp_path, PARAMS)


def test_measure_fails_on_a_missing_file(tmp_path):
    write_bench(tmp_path)
    (tmp_path / "conveyor_hd_ac.txt").unlink()
    with pytest.raises(MeasurementError):
        measure(tmp_path, PARAMS)
