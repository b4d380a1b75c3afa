"""Writes the datasheet's electrical table from a signoff run's spec/values.csv.

    python3 doc/datasheet_table.py VALUES [VALUES ...] RUN > table.md
    python3 doc/datasheet_table.py --by-corner VALUES [VALUES ...] RUN > table.md

VALUES is a signoff run's spec/values.csv, for example build/signoff/altcor/spec/values.csv. A row
is taken from the first VALUES that has a figure for it, so a later run of one testbench can fill
the rows that an earlier whole run left without one.

RUN names the run (command and commit) in the table's caption. Every row of signoff/altcor.toml and
its limits file is listed, with the typical figure at tt, the least and greatest over the corners
and samples that the row ran at, and the status that signoff gave it in table.md beside
values.csv. With --by-corner the figures are given for each corner instead, for the README.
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
SOURCES["wakeup"] = SOURCES["supply"] = CHANNEL + ", routed sequencer as standard cells"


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


def statuses(table_path):
    """signoff's status of each row, by the row's about text, from its table.md."""
    found = {}
    for line in Path(table_path).read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            sys.exit(f"error: {table_path}: cannot read the line '{line}'")
        about, status = cells[0], cells[7]
        word = status.split()[0] if status else ""
        if status == "not measured":
            word = status
        elif word not in ("met", "missed"):
            sys.exit(f"error: {table_path}: unknown status '{status}'")
        found[about] = word
    return found


def read_values(values_path):
    values = defaultdict(lambda: defaultdict(list))
    with open(values_path, newline="") as handle:
        for record in csv.DictReader(handle):
            corner = next((name for name in CORNERS if record["where"].startswith(name)), None)
            if corner is None:
                sys.exit(f"error: {values_path}: no corner in '{record['where']}'")
            values[record["row"]][corner].append(float(record["value"]))
    return values


def main(values_paths, run, by_corner=False):
    values, status = {}, {}
    rows = rows_of("signoff/altcor.toml")
    for path in values_paths:
        found, judged = read_values(path), statuses(Path(path).with_name("table.md"))
        for row in rows:
            if row["name"] not in values and row["name"] in found:
                values[row["name"]] = found[row["name"]]
                status[row.get("about", "")] = judged.get(row.get("about", ""), "not run")
        for about, word in judged.items():
            status.setdefault(about, word)

    print(f"Figures from `{run}`. A range is over mismatch samples or over the row's own cases.")
    print()
    if by_corner:
        print("| row | figure | limit | tt | ss_cold | ff_hot | other conditions | status |")
        print("|---|---|---|---|---|---|---|---|")
    else:
        print("| row | what | limit | typ (tt) | min | max | over | source | status |")
        print("|---|---|---|---|---|---|---|---|---|")
    for row in rows:
        name = row["name"]
        measured = values.get(name, {})
        every = [value for corner in CORNERS for value in measured.get(corner, [])]
        bench = row["figure"].split(".")[0]
        kind = " (stretch)" if row.get("stretch") else ""
        at = ", " + ", ".join(f"{key} = {value}" for key, value in row.get("at", {}).items()) if row.get("at") else ""
        over = ", ".join([corner for corner in CORNERS if measured.get(corner)] + ([at[2:]] if at else []))
        state = f"{status.get(row.get('about', ''), 'not run')}{kind}"
        if by_corner:
            print(f"| {name} | {row['figure']} | {limit(row)} | "
                  + " | ".join(figure(measured.get(corner, [])) for corner in CORNERS)
                  + f" | {at[2:]} | {state} |")
            continue
        print(f"| {name}{kind} | {row.get('about', '')} | {limit(row)} | {figure(measured.get('tt', []))} "
              f"| {f'{min(every):.4g}' if every else 'not measured'} | {f'{max(every):.4g}' if every else ''} "
              f"| {over} | {SOURCES.get(bench, CHANNEL)} | {state} |")


if __name__ == "__main__":
    arguments = sys.argv[1:]
    by_corner = arguments[:1] == ["--by-corner"]
    arguments = arguments[1:] if by_corner else arguments
    if len(arguments) < 2:
        sys.exit(__doc__)
    main(arguments[:-1], arguments[-1], by_corner)
