from pathlib import Path

import pytest

from tavdcc import records
from tavdcc.spectrum import MeasurementError

CASES = Path(__file__).parent / "cases"


def write_run(folder, bench, where, text, log="command.log", netlist="* schematic netlist\n"):
    place = folder / "spec" / bench / where
    place.mkdir(parents=True)
    (place / log).write_text(text)
    if netlist is not None:
        (place / "cells.spice").write_text(netlist)


# SPREAD
@pytest.mark.parametrize("values", [[0.70, 0.74, 0.78], [0.78, 0.70, 0.74]])
def test_spread_of_known_values_in_either_order(values):
    mean, sigma, worst = records.spread(values)
    assert mean == pytest.approx(0.74)
    assert sigma == pytest.approx(0.04)
    assert worst == 0.78


@pytest.mark.parametrize("values", [[0.7], [], [0.7, float("nan")]])
def test_spread_refuses_too_few_or_garbled_values(values):
    with pytest.raises(MeasurementError):
        records.spread(values)


# CODE 0 OVER THE SAMPLES
def test_code0_table_of_the_case():
    text = records.code0("abc1234", CASES / "records_code0")
    assert "commit abc1234" in text
    assert "All figures are from the extracted core." in text
    assert "| ff_cold, no mismatch | 0.6876 |" in text
    # Samples in seed order, 10 after 3
    assert text.index("ff_cold_sample_3 |") < text.index("ff_cold_sample_10 |")
    assert "mean 0.7275 MHz, sigma 0.07042 MHz" in text
    assert "worst 0.82 MHz" in text
    assert "1 of 4 samples above 0.8 MHz" in text


def test_code0_fails_on_a_sample_without_its_figure(tmp_path):
    write_run(tmp_path, "tuning", "ff_cold_sample_1", "f0_min_mhz = 0.7\n")
    write_run(tmp_path, "tuning", "ff_cold_sample_2", "bench failed: 'Timestep too small' in startup.log\n")
    with pytest.raises(MeasurementError):
        records.code0("x", tmp_path)


def test_runs_fail_on_a_missing_bench(tmp_path):
    with pytest.raises(MeasurementError):
        records.runs(tmp_path, "tuning")


# WHAT A BENCH SIMULATED
def test_simulated_reads_each_runs_netlist(tmp_path):
    write_run(tmp_path, "thd", "tt", "x = 1\n", netlist="* dccii_core extracted by Magic\n")
    write_run(tmp_path, "thd", "ff_cold", "x = 1\n", netlist="* dccii_core extracted by Magic\n")
    write_run(tmp_path, "pair_dc", "tt", "x = 1\n")
    assert records.simulated(tmp_path, "thd") == "the extracted core"
    assert records.simulated(tmp_path, "pair_dc") == "the schematic"


@pytest.mark.parametrize("order", [("* extracted by Magic\n", "* schematic\n"), ("* schematic\n", "* extracted by Magic\n")])
def test_simulated_refuses_a_mix_in_either_order(tmp_path, order):
    write_run(tmp_path, "thd", "tt", "x = 1\n", netlist=order[0])
    write_run(tmp_path, "thd", "ff_cold", "x = 1\n", netlist=order[1])
    with pytest.raises(MeasurementError):
        records.simulated(tmp_path, "thd")


def test_simulated_fails_without_a_netlist(tmp_path):
    write_run(tmp_path, "thd", "tt", "x = 1\n", netlist=None)
    with pytest.raises(MeasurementError):
        records.simulated(tmp_path, "thd")


# CODE SWEEP
def test_codes_table_marks_a_failed_code(tmp_path):
    good = "".join(f"f0_code{code:02d}_mhz = {(5 + code) / 10}\nq_code{code:02d} = 0.99\n" for code in range(32))
    write_run(tmp_path, "codes", "tt", good)
    write_run(tmp_path, "codes", "ff_cold", good.replace("f0_code15_mhz = 2.0\n", ""))
    text = records.codes("x", tmp_path)
    assert "All figures are from the schematic." in text
    assert "| 15 | 2 | 0.99 | failed | failed |" in text
    assert "| 16 | 2.1 | 0.99 | 2.1 | 0.99 |" in text
    assert "- ff_cold: 1 of 32 codes failed." in text and "- tt: 0 of 32 codes failed." in text


# ROWS AT THE CROSSINGS
def test_missed_rows_name_the_figure_outside_its_limits():
    config = Path(records.ROOT) / "crossings" / "tavdcc_crossings.toml"
    assert records.missed("tuning", {"f0_min_mhz": 0.7, "f0_max_mhz": 2.0, "q_mid": 1.0}, config) == []
    assert records.missed("tuning", {"f0_min_mhz": 0.9, "f0_max_mhz": 2.0, "q_mid": 1.3}, config) == ["tuning_low", "q_mid"]
    assert records.missed("tuning", {"f0_min_mhz": 0.7, "q_mid": 1.0}, config) == ["tuning_high (no figure)"]


def test_main_refuses_an_unknown_table():
    assert records.main(["records", "nosuchtable", "x", "folder"]) == 2
    assert records.main(["records", "code0", "x"]) == 2
