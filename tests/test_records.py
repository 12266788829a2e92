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


def test_code0_lists_a_failed_sample_and_leaves_it_out(tmp_path):
    write_run(tmp_path, "tuning", "ff_cold_sample_1", "f0_min_mhz = 0.7\n")
    write_run(tmp_path, "tuning", "ff_cold_sample_2", "bench failed: 'Timestep too small' in /a/b/startup.log\n")
    write_run(tmp_path, "tuning", "ff_cold_sample_3", "f0_min_mhz = 0.9\n")
    text = records.code0("x", tmp_path)
    assert "| ff_cold_sample_2 | failed: 'Timestep too small' |" in text
    assert "mean 0.8 MHz" in text and "worst 0.9 MHz" in text
    assert "1 of 2 samples above 0.8 MHz" in text
    assert "1 of 3 samples failed their run" in text


def test_code0_fails_with_fewer_than_two_samples_that_ran(tmp_path):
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


# MODEL
@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_model_table_of_the_case_in_either_order(order):
    text = records.model("abc1234", *(CASES / "model_records" / corner for corner in order))
    assert "commit abc1234" in text
    # Ideal conveyors, C1 = C2 = 10 pF: f0 = G / (2 pi C), the largest input IX / g1, the sigma sigma / dvg(0)
    assert "| tt | 1.592 | 6.366 | 11.14 | 3 of 3 | 160 (B) | 40 (B) | 22.86 (B) | 5.374 |" in text
    assert "| ss_hot | 1.432 | 5.73 | 9.549 | 3 of 4 | 133.3 (A) | 33.33 (A) | 20 (A) | 4.478 |" in text
    assert text.index("| tt |") < text.index("| ss_hot |")


def test_model_table_fails_without_its_table(tmp_path):
    write_run(tmp_path, "model", "tt", "f0_error_pct = 1\n")
    with pytest.raises(MeasurementError):
        records.model("x", tmp_path)


def test_model_table_fails_on_a_garbled_table(tmp_path):
    place = tmp_path / "spec" / "model" / "tt"
    place.mkdir(parents=True)
    (place / "model_blocks.json").write_text('{"corner": "tt", "codes": ')
    with pytest.raises(MeasurementError):
        records.model("x", tmp_path)


def test_model_table_refuses_one_corner_twice():
    folder = CASES / "model_records" / "tt"
    with pytest.raises(MeasurementError):
        records.model("x", folder, folder)


# POWER AT EVERY CODE
def power_figures(value):
    return "".join(f"power_code{code}_mw = {value(code):g}\n" for code in range(32))


@pytest.mark.parametrize("rising", [True, False])
def test_power_table_finds_the_largest_and_least_code_in_either_order(tmp_path, rising):
    write_run(tmp_path, "power_codes", "tt", power_figures(lambda code: 4 + 0.1 * (code if rising else 31 - code)),
              netlist="* dccii_core extracted by Magic\n")
    text = records.power("abc1234", tmp_path)
    assert "All figures are from the extracted core." in text
    high, low = (31, 0) if rising else (0, 31)
    assert f"- tt: largest 7.1 mW at code {high}, least 4 mW at code {low}; 0 of 32 codes above 7.2 mW." in text
    assert f"| {high} | 7.1 |" in text


def test_power_table_counts_codes_over_the_limit(tmp_path):
    write_run(tmp_path, "power_codes", "tt", power_figures(lambda code: 7.0 + 0.02 * code))
    text = records.power("x", tmp_path)
    # 7.0 + 0.02 code passes 7.2 mW above code 10
    assert "- tt: largest 7.62 mW at code 31, least 7 mW at code 0; 21 of 32 codes above 7.2 mW." in text


def test_power_table_fails_on_a_missing_code(tmp_path):
    write_run(tmp_path, "power_codes", "tt", power_figures(lambda code: 7.0).replace("power_code17_mw = 7\n", ""))
    with pytest.raises(MeasurementError):
        records.power("x", tmp_path)


# THD AT THE CROSSINGS
def write_thd(folder, where, thd):
    text = f"thd_db = {thd}\nhd2_dbc = {thd - 0.5}\nhd3_dbc = -60\n" if thd is not None else "bench failed: 'Timestep too small'\n"
    write_run(folder, "thd", where, text, netlist="* dccii_core extracted by Magic\n")


@pytest.mark.parametrize("values", [(-45.0, -38.0, -42.0), (-38.0, -45.0, -42.0)])
def test_thd_crossings_picks_the_worst_sample_in_either_order(tmp_path, values):
    write_thd(tmp_path, "tt_low_cold", -48.0)
    for seed, thd in enumerate(values, start=1):
        write_thd(tmp_path, f"tt_low_cold_sample_{seed}", thd)
    text = records.thd_crossings("abc1234", tmp_path)
    worst = values.index(-38.0) + 1
    assert "All figures are from the extracted core." in text
    assert f"| tt_low_cold | -48 | -48.5 | -60 | 3 of 3 | -38 (seed {worst}) | 1: {worst} (-38) | thd_mismatch_low_cold |" in text


def test_thd_crossings_marks_a_nominal_miss_and_a_failed_sample(tmp_path):
    write_thd(tmp_path, "ff_low_cold", -35.0)
    write_thd(tmp_path, "ff_low_cold_sample_1", -36.0)
    write_thd(tmp_path, "ff_low_cold_sample_2", None)
    text = records.thd_crossings("x", tmp_path)
    assert "| ff_low_cold | -35 | -35.5 | -60 | 1 of 2 | -36 (seed 1) | 1: 1 (-36) | thd_low_cold, thd_mismatch_low_cold |" in text


def test_thd_crossings_passes_a_crossing_inside_both_limits(tmp_path):
    write_thd(tmp_path, "tt_low_cold", -50.0)
    write_thd(tmp_path, "tt_low_cold_sample_1", -44.0)
    assert "| 1 of 1 | -44 (seed 1) | 0 | none |" in records.thd_crossings("x", tmp_path)


def test_thd_crossings_fails_without_a_nominal_run_or_any_sample(tmp_path):
    write_thd(tmp_path, "tt_low_cold_sample_1", -44.0)
    with pytest.raises(MeasurementError):
        records.thd_crossings("x", tmp_path)
    write_thd(tmp_path, "ff_low_cold", -44.0)
    write_thd(tmp_path, "ff_low_cold_sample_1", None)
    with pytest.raises(MeasurementError):
        records.thd_crossings("x", tmp_path)
