"""Writes the datasheet's electrical table from a signoff run's spec/values.csv.

    python3 doc/datasheet_table.py build/signoff/altcor/spec/values.csv RUN > table.md

RUN names the run (command and commit) in the table's caption. Every row of signoff/altcor.toml and
its limits file is listed, with the typical figure at tt and the least and greatest over the
corners and samples that the row ran at.
"""

import csv
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot")

# where each bench's figure comes from
SOURCES = {
    "model": "model, on the extracted preamp and cds",
    "logic": "RTL in Icarus",
    "flow": "routed standard cells, OpenSTA",
    "preamp": "extracted preamp",
    "cds": "extracted cds",
    "bias": "schematic",
    "follower": "schematic",
}
CHANNEL = "transistors: extracted preamp and cds, schematic bias and follower"


def rows_of(config):
    text = tomllib.loads(Path(config).read_text())
    rows = list(text.get("spec", []))
    if "include" in text:
        rows = tomllib.loads(Path(text["include"]).read_text()).get("spec", []) + rows
    return rows


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def figure(values):
    if not values:
        return ""
    least, greatest = min(values), max(values)
    return f"{least:.4g}" if least == greatest else f"{least:.4g} to {greatest:.4g}"


def main(values_path, run):
    values = defaultdict(lambda: defaultdict(list))
    with open(values_path, newline="") as handle:
        for record in csv.DictReader(handle):
            corner = next((name for name in CORNERS if record["where"].startswith(name)), None)
            if corner is None:
                sys.exit(f"error: {values_path}: no corner in '{record['where']}'")
            values[record["row"]][corner].append(float(record["value"]))

    print(f"Figures from `{run}`. A range is over mismatch samples or over the row's own cases.")
    print()
    print("| row | what | limit | typ (tt) | min | max | over | source |")
    print("|---|---|---|---|---|---|---|---|")
    for row in rows_of("signoff/altcor.toml"):
        name = row["name"]
        measured = values.get(name, {})
        every = [value for corner in CORNERS for value in measured.get(corner, [])]
        bench = row["figure"].split(".")[0]
        kind = " (stretch)" if row.get("stretch") else ""
        at = ", " + ", ".join(f"{key} = {value}" for key, value in row.get("at", {}).items()) if row.get("at") else ""
        over = ", ".join(corner for corner in CORNERS if measured.get(corner)) + at
        print(f"| {name}{kind} | {row.get('about', '')} | {limit(row)} | {figure(measured.get('tt', []))} "
              f"| {f'{min(every):.4g}' if every else 'not measured'} | {f'{max(every):.4g}' if every else ''} "
              f"| {over} | {SOURCES.get(bench, CHANNEL)} |")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
