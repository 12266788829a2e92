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


def test_nodesets_name_the_pins_of_each_instance(tmp_path):
    write_startup(tmp_path / "s.txt")
    lines = run.nodesets(tmp_path / "s.txt", ("x1", "x2"))
    assert ".nodeset v(x2.x1.v1)=0.2" in lines
    assert ".nodeset v(cm1)=0.1" in lines and ".nodeset v(cm2)=0.1" in lines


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


def test_main_fails_without_its_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert run.main(["run", "tuning"]) == 1
    assert run.main(["run"]) == 2
