"""Types out the README's tables of results from the sign-off runs of CI.

    python3 doc/results_table.py build/signoff/tavdcc signoff/tavdcc.toml build/signoff/dccii_core signoff/dccii_core.toml

Reads the per-corner values that `signoff run` wrote for each configuration, the limits of the locked
rows and of the project's own rows, signoff/pending, and each bench's netlist in the run, which tells
whether the drawn core was simulated as extracted. Prints a Markdown table for each configuration.
"""
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
EXTRACTED = "extracted by Magic"


def rows(config):
    """Every [[spec]] row of a configuration and of the files it includes, in order."""
    data = tomllib.loads(config.read_text())
    found = []
    for name in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        found += rows(ROOT / name)
    return found + data.get("spec", [])


def limit(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f"at least {row['min']:g}"
    return f"at most {row['max']:g}"


def inside(row, value):
    return row.get("min", -float("inf")) <= value <= row.get("max", float("inf"))


def source(run, bench):
    """What the bench simulated, from the netlists of its runs."""
    netlists = sorted((run / "spec" / bench).glob("*/cells.spice"))
    if not netlists:
        raise SystemExit(f"no netlist of bench {bench} under {run}")
    texts = [path.read_text() for path in netlists]
    if all(EXTRACTED in text for text in texts):
        return "extracted core"
    if any(EXTRACTED in text for text in texts):
        raise SystemExit(f"bench {bench} ran the extracted core in some runs only")
    return "schematic"


def table(run, config):
    values = {}
    with open(run / "spec" / "values.csv") as handle:
        for line in csv.DictReader(handle):
            values.setdefault(line["row"], []).append((line["where"], float(line["value"])))
    name = config.stem
    pending = {line.split()[0] for line in (ROOT / "signoff" / "pending").read_text().splitlines() if line.strip()}
    lines = ["| row | limit | unit | " + " | ".join(CORNERS) + " | from | status |",
             "| --- | --- | --- | " + " | ".join("---" for _ in CORNERS) + " | --- | --- |"]
    for row in rows(config):
        found = values.get(row["name"], [])
        cells = []
        for corner in CORNERS:
            at = [value for where, value in found if where == corner or where.startswith(corner + " sample")]
            if len(at) == 1:
                cells.append(f"{at[0]:.5g}")
            elif at:
                cells.append(f"{min(at):.4g} to {max(at):.4g} ({len(at)} samples)")
            else:
                cells.append("")
        key = f"{name}:spec:{row['name']}"
        if not found:
            status = "not measured, pending" if key in pending else "not measured"
            origin = ""
        else:
            origin = source(run, row["figure"].split(".")[0])
            if all(inside(row, value) for _, value in found):
                status = "met"
            elif row.get("stretch"):
                status = "stretch, missed"
            else:
                status = "missed, pending" if key in pending else "missed"
        lines.append(f"| {row['name']} | {limit(row)} | {row.get('unit', '')} | " + " | ".join(cells)
                     + f" | {origin} | {status} |")
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) < 3 or len(sys.argv) % 2 != 1:
        sys.exit("usage: results_table.py RUN_FOLDER CONFIG [RUN_FOLDER CONFIG ...]")
    pairs = list(zip(sys.argv[1::2], sys.argv[2::2]))
    print("\n\n".join(f"{Path(config).name}\n\n{table(Path(run), Path(config))}" for run, config in pairs))
