import numpy as np
import pytest

from tavdcc import run
from tavdcc.spectrum import MeasurementError

NODES = ["time", "cm", "x1.x1.v1", "x1.x1.v2", "x1.x1.vg1", "x1.x1.vg2", "x1.d4", "n.x1.x1.xa.m#dbody", "inp"]


def write_startup(path, drift=0.0, names=NODES):
    time = np.linspace(0, 40e-6, 401)
    columns = [time]
    for index in range(1, len(names)):
        columns.append(np.full_like(time, 0.1 * index) + drift * time / time[-1])
    np.savetxt(path, np.column_stack(columns), header=" ".join(names), comments="")


# NODESETS
def test_nodesets_of_a_settled_run(tmp_path):
    write_startup(tmp_path / "s.txt")
    lines = run.nodesets(tmp_path / "s.txt")
    assert ".nodeset v(x1.x1.v1)=0.2" in lines
    assert ".nodeset v(x1.d4)=0.6" in lines
    # Bench nodes and device-internal nodes are left alone
    assert ".nodeset v(cm)=0.1" in lines
    assert not any("#" in line or "v(inp)" in line for line in lines)


def test_nodesets_refuse_a_run_still_moving(tmp_path):
    write_startup(tmp_path / "s.txt", drift=0.05)
    with pytest.raises(MeasurementError):
        run.nodesets(tmp_path / "s.txt")


def test_nodesets_refuse_a_missing_node_or_a_garbled_file(tmp_path):
    write_startup(tmp_path / "a.txt", names=[name for name in NODES if name != "x1.x1.vg2"])
    with pytest.raises(MeasurementError):
        run.nodesets(tmp_path / "a.txt")
    (tmp_path / "b.txt").write_text("1 2 3\n4 5 6\n")
    with pytest.raises(MeasurementError):
        run.nodesets(tmp_path / "b.txt")
    with pytest.raises((MeasurementError, OSError)):
        run.nodesets(tmp_path / "missing.txt")


# FIGURES AND DECKS
def test_figures_read_only_plain_names():
    text = "margin_min_v = -0.039\nx = 1 2\nonoise_total_n.x1.m = 3\nsense_min_ua = 8.87e+00\n"
    assert run.figures(text) == {"margin_min_v": -0.039, "sense_min_ua": 8.87}


def test_deck_puts_includes_after_the_title(tmp_path):
    path = run.deck("tuning", [tmp_path / "header.spice"], tmp_path)
    lines = path.read_text().splitlines()
    assert lines[0].startswith("tuning")
    assert lines[1] == f".include {tmp_path / 'header.spice'}"
    assert f".include {run.BENCHES.resolve() / 'filter_bench.inc'}" in lines
    with pytest.raises((MeasurementError, OSError)):
        run.deck("nosuchbench", [], tmp_path)


# FAILED RUNS
def test_simulate_fails_on_an_ngspice_error(tmp_path):
    path = tmp_path / "bad.sp"
    path.write_text("bad deck\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nprint v(nosuchnode)\n.endc\n.end\n")
    with pytest.raises(MeasurementError):
        run.simulate(path, tmp_path)


def test_decks_run_in_turn_fail_when_one_fails(tmp_path):
    good = tmp_path / "good.sp"
    good.write_text("good deck\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n")
    bad = tmp_path / "bad.sp"
    bad.write_text("bad deck\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nprint v(nosuchnode)\n.endc\n.end\n")
    assert "v(a) = 1" in run.simulate_in_turn([good], tmp_path).replace("1.000000e+00", "1")
    for order in ([good, bad], [bad, good]):
        with pytest.raises(MeasurementError, match="bad"):
            run.simulate_in_turn(order, tmp_path)
    assert (tmp_path / "good.log").exists() and (tmp_path / "bad.log").exists()


def test_main_fails_without_its_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert run.main(["run", "tuning"]) == 1
    assert run.main(["run"]) == 2


# CODES
def test_code_include_sets_each_bit(tmp_path):
    text = run.code_include(6, tmp_path).read_text().split("\n")
    assert text[:5] == [".param bit4 = 0", ".param bit3 = 0", ".param bit2 = 1", ".param bit1 = 1", ".param bit0 = 0"]
    text = run.code_include(24, tmp_path).read_text().split("\n")
    assert text[:5] == [".param bit4 = 1", ".param bit3 = 1", ".param bit2 = 0", ".param bit1 = 0", ".param bit0 = 0"]


@pytest.mark.parametrize("code", [-1, 32, "15", 15.0, True])
def test_codes_outside_the_dac_are_refused(tmp_path, code):
    with pytest.raises(MeasurementError):
        run.code_include(code, tmp_path)


STATIC_PINS = ["Vc4 c4 0 {vdd}", "Vc3 c3 0 0", "Vc2 c2 0 0", "Vc1 c1 0 0", "Vc0 c0 0 0", "X1 vdd iref c4 c3 c2 c1 c0"]


def test_set_code_moves_each_static_pin():
    assert run.set_code(STATIC_PINS, 1)[:5] == ["Vc4 c4 0 0", "Vc3 c3 0 0", "Vc2 c2 0 0", "Vc1 c1 0 0", "Vc0 c0 0 {vdd}"]
    assert run.set_code(STATIC_PINS, 18)[:5] == ["Vc4 c4 0 {vdd}", "Vc3 c3 0 0", "Vc2 c2 0 0", "Vc1 c1 0 {vdd}", "Vc0 c0 0 0"]
    assert run.set_code(STATIC_PINS, 31)[5] == STATIC_PINS[5]


@pytest.mark.parametrize("lines", [STATIC_PINS[1:], STATIC_PINS + ["Vc0 c0 0 0"], ["Ec4 c4 0 high 0 1"] + STATIC_PINS[1:]])
def test_set_code_refuses_a_deck_without_five_static_pins(lines):
    with pytest.raises(MeasurementError):
        run.set_code(lines, 31)


def test_deck_at_a_code(tmp_path):
    lines = run.deck("thd", [], tmp_path, code=31).read_text().splitlines()
    assert "Vc4 c4 0 {vdd}" in lines and "Vc0 c0 0 {vdd}" in lines
    lines = run.deck("tuning", [], tmp_path, code=0).read_text().splitlines()
    assert "Vc4 c4 0 0" in lines and "Vc0 c0 0 0" in lines
    # The function deck sets its code late through its own sources, so it takes none
    with pytest.raises(MeasurementError):
        run.deck("function", [], tmp_path, code=31)


def test_main_refuses_a_garbled_code(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert run.main(["run", "thd", "--code", "x"]) == 2
    assert run.main(["run", "thd", "--code", "31"]) == 1
    assert run.main(["run", "thd", "--code"]) == 2


def test_code_sweep_names_a_failed_code_and_keeps_the_others(tmp_path, monkeypatch):
    frequency = np.logspace(np.log10(50e3), np.log10(50e6), 601)

    def simulate(path, folder):
        code = int(folder.name[4:])
        if path.stem == "startup":
            if code == 4:
                raise MeasurementError("'Timestep too small' in startup.log")
            write_startup(folder / "startup.txt")
        else:
            s = 1j * frequency / (1e6 * (code + 1))
            response = 1e-4 * s / (s * s + s + 1)
            np.savetxt(folder / "code_ac.txt", np.column_stack((frequency, response.real, response.imag)))
        return ""

    monkeypatch.setattr(run, "CODES", [3, 4])
    monkeypatch.setattr(run, "spiceinit", lambda folder, pdk_root: None)
    monkeypatch.setattr(run, "simulate", simulate)
    results, failed = run.sweep_codes(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "/nokit")
    assert list(failed) == [4] and "Timestep" in failed[4]
    assert results["f0_code03_mhz"] == pytest.approx(4.0, rel=2e-3)
    assert "f0_code04_mhz" not in results and results["codes_failed"] == 1
    # The start-up's node file is removed once its nodesets are written, the code's own include kept
    assert not (tmp_path / "code03" / "startup.txt").exists()
    assert (tmp_path / "code03" / "code.inc").read_text().startswith(".param bit4 = 0")


# TUNING CODES
def test_tuning_codes_start_each_code_from_its_own_ramp(tmp_path, monkeypatch):
    ramps = []

    def settle(folder, includes, code):
        ramps.append(code)
        path = folder / "nodeset.inc"
        path.write_text(f"* code {code}\n")
        return path

    def simulate(path, folder):
        lines = path.read_text().splitlines()
        assert f".include {folder / 'nodeset.inc'}" in lines
        high = [line for line in lines if line.startswith("Vc") and line.endswith("{vdd}")]
        (folder / "tuning.txt").write_text(f"{len(high)} pins high after {ramps[-1]}\n")
        return ""

    monkeypatch.setattr(run, "settle", settle)
    monkeypatch.setattr(run, "simulate", simulate)
    settled = run.tuning_codes(tmp_path, [])
    assert ramps == [31, 0, 16] and settled.read_text() == "* code 16\n"
    assert (tmp_path / "tuning_31.txt").read_text() == "5 pins high after 31\n"
    assert (tmp_path / "tuning_0.txt").read_text() == "0 pins high after 0\n"
    assert (tmp_path / "tuning_16.txt").read_text() == "1 pins high after 16\n"


def test_tuning_codes_fail_when_a_ramp_fails(tmp_path, monkeypatch):
    def settle(folder, includes, code):
        if code == 0:
            raise MeasurementError("'Timestep too small' in startup.log")
        return folder / "nodeset.inc"

    monkeypatch.setattr(run, "settle", settle)
    monkeypatch.setattr(run, "simulate", lambda path, folder: (folder / "tuning.txt").write_text("x\n"))
    with pytest.raises(MeasurementError):
        run.tuning_codes(tmp_path, [])
    assert (tmp_path / "tuning_31.txt").exists() and not (tmp_path / "tuning_0.txt").exists()
