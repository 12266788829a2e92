"""Types out the README's table of results from one sign-off run.

    python3 doc/results_table.py build/signoff/tavdcc/spec/values.csv

Reads the per-corner values that `signoff run signoff/tavdcc.toml` writes, the limits of the
locked rows and of the project's own rows, and signoff/pending. Prints a Markdown table.
"""
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")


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


def table(values_path):
    values = {}
    with open(values_path) as handle:
        for line in csv.DictReader(handle):
            values.setdefault(line["row"], []).append((line["where"], float(line["value"])))
    pending = {line.split()[0] for line in (ROOT / "signoff" / "pending").read_text().splitlines() if line.strip()}
    lines = ["| row | limit | unit | " + " | ".join(CORNERS) + " | status |",
             "| --- | --- | --- | " + " | ".join("---" for _ in CORNERS) + " | --- |"]
    for row in rows(ROOT / "signoff" / "tavdcc.toml"):
        name = row["name"]
        found = values.get(name, [])
        cells = []
        for corner in CORNERS:
            at = [value for where, value in found if where == corner or where.startswith(corner + " sample")]
            if len(at) == 1:
                cells.append(f"{at[0]:.5g}")
            elif at:
                cells.append(f"{min(at):.4g} to {max(at):.4g} ({len(at)} samples)")
            else:
                cells.append("")
        if not found:
            status = "not measured, pending" if f"tavdcc:spec:{name}" in pending else "not measured"
        elif all(inside(row, value) for _, value in found):
            status = "met"
        elif row.get("stretch"):
            status = "stretch, missed"
        else:
            status = "missed, pending" if f"tavdcc:spec:{name}" in pending else "missed"
        lines.append(f"| {name} | {limit(row)} | {row.get('unit', '')} | " + " | ".join(cells) + f" | {status} |")
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: results_table.py VALUES_CSV")
    print(table(sys.argv[1]))
