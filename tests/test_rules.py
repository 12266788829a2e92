import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "layout" / "rules.py"
sys.path.insert(0, str(ROOT / "layout"))
import kit  # noqa: E402

CORE = ROOT / "build" / "layout" / "dccii_core.gds"


def build(case, folder):
    """A GDS of the case's rectangles; returns it and the expected outcome from the case's first line."""
    layers = kit.layers()
    lines = (CASES / case).read_text().splitlines()
    expected = lines[0].removeprefix("# expect:").strip()
    cell = gdstk.Cell("case")
    for line in lines[1:]:
        if line.strip() and not line.startswith("#"):
            name, *numbers = line.split()
            x0, y0, x1, y1 = map(float, numbers)
            number, datatype = layers[name]
            cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    library = gdstk.Library()
    library.add(cell)
    path = folder / (Path(case).stem + ".gds")
    library.write_gds(str(path))
    return path, expected


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


@pytest.mark.parametrize("case", sorted(path.name for path in CASES.glob("rules_*.txt")))
def test_case(case, tmp_path):
    path, expected = build(case, tmp_path)
    result = run(path)
    if expected == "pass":
        assert result.returncode == 0, result.stdout
        assert "rules: PASS" in result.stdout
    else:
        reason = expected.removeprefix("fail").strip()
        assert result.returncode == 1, result.stdout
        assert reason in result.stdout


def test_cases_cover_both_outcomes():
    outcomes = [(CASES / name).read_text().split("\n")[0] for name in sorted(p.name for p in CASES.glob("rules_*.txt"))]
    assert sum("pass" in line for line in outcomes) >= 2
    assert any("LU.b" in line for line in outcomes)
    assert any("spacing" in line for line in outcomes)


def test_unreadable_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout")
    result = run(path)
    assert result.returncode == 1
    assert "cannot read" in result.stdout


def test_absent_file(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode == 1
    assert "cannot read" in result.stdout


def test_drawn_core():
    assert CORE.exists(), f"{CORE} is not built: run make layout first"
    result = run(CORE, "--require", "Activ", "pSD", "NWell", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
    assert result.returncode == 0, result.stdout
