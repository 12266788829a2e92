import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import drawn_bench  # noqa: E402

CASE = ROOT / "tests" / "cases" / "drawn_bench_probes.sp"


def test_probes_and_their_figures_go():
    lines = drawn_bench.drawn(CASE.read_text()).split("\n")
    title, note, body = lines[0], lines[1:3], lines[3:]
    assert title == "probe case: a bench that reads two devices"
    assert all(line.startswith("* ") for line in note) and "(margins, worst)" in note[1]
    assert body == [
        "Vdd vdd 0 3.3",
        ".control",
        "save all",
        "op",
        "let offset = v(x1) - v(y)",
        "print offset",
        'echo "offset_v = $&offset"',
        ".endc",
        ".end",
        "",
    ]


def test_a_bench_without_probes_is_refused():
    with pytest.raises(SystemExit, match="reads no device"):
        drawn_bench.drawn("title\nop\n.end\n")


def test_a_probe_it_cannot_drop_is_refused():
    with pytest.raises(SystemExit, match="cannot drop"):
        drawn_bench.drawn("title\nlet a = 1\nmeas ac m find @n.x1.m1[gm] at=1e6\n.end\n")


def test_committed_bench_is_the_generated_one(tmp_path):
    out = tmp_path / "conveyor_drawn.sp"
    subprocess.run([sys.executable, str(ROOT / "layout" / "drawn_bench.py"), str(out)], check=True, capture_output=True)
    assert out.read_text() == (ROOT / "benches" / "conveyor_drawn.sp").read_text()
