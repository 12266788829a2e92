import importlib.util
from pathlib import Path

import numpy as np
import pytest

from tavdcc.spectrum import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plots)

READERS = (plots.read_tuning, plots.read_model_f0, plots.read_thd, plots.read_noise_density)


def write_tuning(folder, netlist):
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(netlist)
    frequency = np.geomspace(1e4, 1e8, 50)
    for code in plots.TUNING_CODES:
        current = (code + 1) * 1e-6 * (1 + 1j) * np.ones_like(frequency)
        np.savetxt(folder / f"tuning_{code}.txt", np.column_stack((frequency, current.real, current.imag)))


# MISSING RUN
@pytest.mark.parametrize("reader", READERS, ids=lambda reader: reader.__name__)
def test_readers_fail_on_a_missing_folder(tmp_path, reader):
    with pytest.raises(MeasurementError, match="no folder"):
        reader(tmp_path / "no_run")


@pytest.mark.parametrize("reader", READERS, ids=lambda reader: reader.__name__)
def test_readers_fail_on_an_empty_bench_folder(tmp_path, reader):
    for bench in ("tuning", "model", "dynamic_range"):
        for corner in plots.CORNERS:
            (tmp_path / "spec" / bench / corner).mkdir(parents=True)
    with pytest.raises(MeasurementError):
        reader(tmp_path)


# TUNING
def test_tuning_reads_magnitude_and_origin(tmp_path):
    write_tuning(tmp_path / "spec" / "tuning" / "tt", "* extracted by Magic\n")
    responses, source = plots.read_tuning(tmp_path)
    assert source == "extracted core"
    assert responses[16][1] == pytest.approx(17e-6 * np.sqrt(2))
    assert responses[0][1] == pytest.approx(1e-6 * np.sqrt(2))


def test_tuning_fails_on_a_missing_code(tmp_path):
    folder = tmp_path / "spec" / "tuning" / "tt"
    write_tuning(folder, "* schematic\n")
    assert plots.read_tuning(tmp_path)[1] == "schematic"
    (folder / "tuning_31.txt").unlink()
    with pytest.raises(MeasurementError):
        plots.read_tuning(tmp_path)
