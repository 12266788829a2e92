"""Types out the README's tables of results from the sign-off runs of CI.

    python3 doc/results_table.py build/signoff/tavdcc signoff/tavdcc.toml build/signoff/dccii_core signoff/dccii_core.toml

Reads the per-corner values that `signoff run` wrote for each configuration, the limits of the locked
rows and of the project's own rows, signoff/pending, and each bench's netlist in the run, which tells
whether the drawn core was simulated as extracted. Prints a Markdown table for each configuration,
with the behavioural model's figure at tt beside the rows that it predicts, and then the model bench's
figures, model against transistor, at each corner.
"""
import csv
import re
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


# MODEL
# Rows whose figure the behavioural model also gives, and the model bench's name for it
MODEL = {"tuning_low": "f0_code0_mhz", "tuning_low_typical": "f0_code0_mhz", "tuning_high": "f0_code31_mhz",
         "tuning_high_typical": "f0_code31_mhz", "q_mid": "q_mid", "thd": "thd_db"}
# The model bench's figures, model against transistor
COMPARED = (("f0 at code 0", "MHz", "f0_code0_mhz"), ("f0 at code 16", "MHz", "f0_code16_mhz"),
            ("f0 at code 31", "MHz", "f0_code31_mhz"), ("Q at code 16", "", "q_mid"),
            ("THD at 0.5 Vpp, code 16", "dB", "thd_db"), ("output noise, 0.1 to 10 MHz", "nA", "noise_na"))
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def model_figures(run, corner):
    """What the model bench printed at a corner, or nothing where it did not run there."""
    log = run / "spec" / "model" / corner / "command.log"
    if not log.is_file():
        return {}
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def model_table(run):
    """The model against the transistor filter at each corner, from the model bench."""
    printed = {corner: model_figures(run, corner) for corner in CORNERS}
    if not any(printed.values()):
        raise SystemExit(f"no run of the model bench under {run}")
    lines = ["| figure | unit | " + " | ".join(CORNERS) + " |", "| --- | --- | " + " | ".join("---" for _ in CORNERS) + " |"]
    for label, unit, name in COMPARED:
        cells = []
        for corner in CORNERS:
            model, transistor = printed[corner].get(f"model_{name}"), printed[corner].get(f"transistor_{name}")
            cells.append("" if model is None or transistor is None else f"{model:.4g} / {transistor:.4g}")
        lines.append(f"| {label} | {unit} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def table(run, config):
    values = {}
    with open(run / "spec" / "values.csv") as handle:
        for line in csv.DictReader(handle):
            values.setdefault(line["row"], []).append((line["where"], float(line["value"])))
    name = config.stem
    pending = {line.split()[0] for line in (ROOT / "signoff" / "pending").read_text().splitlines() if line.strip()}
    model = model_figures(run, "tt")
    lines = ["| row | limit | unit | " + " | ".join(CORNERS) + " | from | model, tt | status |",
             "| --- | --- | --- | " + " | ".join("---" for _ in CORNERS) + " | --- | --- | --- |"]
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
            elif row.get("out_of_reach"):
                status = "missed, out of reach"
            else:
                status = "missed, pending" if key in pending else "missed"
        if row["figure"].startswith("model."):
            origin = "model and extracted core" if origin else ""
        predicted = model.get(f"model_{MODEL[row['name']]}") if row["name"] in MODEL else None
        lines.append(f"| {row['name']} | {limit(row)} | {row.get('unit', '')} | " + " | ".join(cells)
                     + f" | {origin} | {'' if predicted is None else f'{predicted:.5g}'} | {status} |")
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) < 3 or len(sys.argv) % 2 != 1:
        sys.exit("usage: results_table.py RUN_FOLDER CONFIG [RUN_FOLDER CONFIG ...]")
    pairs = list(zip(sys.argv[1::2], sys.argv[2::2]))
    parts = [f"{Path(config).name}\n\n{table(Path(run), Path(config))}" for run, config in pairs]
    runs = [Path(run) for run, _ in pairs if (Path(run) / "spec" / "model").is_dir()]
    parts += [f"model against transistor ({run})\n\n{model_table(run)}" for run in runs]
    print("\n\n".join(parts))
