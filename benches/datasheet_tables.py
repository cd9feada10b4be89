#!/usr/bin/env python3
"""Electrical table of doc/datasheet.md from a sign-off output folder."""
import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from plot_datasheet import core_source  # noqa: E402

CONFIGS = [ROOT / "signoff" / "pulser.limits.toml", ROOT / "signoff" / "pulser.toml"]
BEGIN = "<!-- electrical table: benches/datasheet_tables.py -->"
END = "<!-- end of electrical table -->"
COLUMNS = ["row", "where", "value", "unit", "netlist"]


def read_rows(paths=CONFIGS):
    rows = []
    for path in paths:
        with open(path, "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    return rows


def read_values(path):
    """Values of each row by where it was measured, from a run's spec/values.csv."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != COLUMNS:
            raise ValueError(f"{path}: columns {reader.fieldnames}, expected {COLUMNS}")
        for number, record in enumerate(reader, 2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise ValueError(f"{path}:{number}: '{record['value']}' is not a number") from None
            values.setdefault(record["row"], {})[record["where"]] = value
    if not values:
        raise ValueError(f"{path}: no values")
    return values


def spread(measured):
    """Least, typical and greatest value of a row; typical only where 'typ' alone was run."""
    if not measured:
        raise ValueError("no values for the row")
    numbers = list(measured.values())
    return min(numbers), measured.get("typ"), max(numbers)


def conditions(measured):
    corners, samples = [], {}
    for where in measured:
        match = re.fullmatch(r"(\w+) sample \d+", where)
        if match:
            samples[match.group(1)] = samples.get(match.group(1), 0) + 1
        else:
            corners.append(where.replace(" temp=", ", ") + (" C" if " temp=" in where else ""))
    corners += [f"{name}, {count} mismatch samples" for name, count in samples.items()]
    return "; ".join(corners)


LOGIC_SOURCES = {"seq": "RTL in Icarus", "flow": "routed sequencer"}


def bench_source(run, bench):
    if bench == "model":
        return "model"
    if bench in LOGIC_SOURCES:
        return LOGIC_SOURCES[bench]
    cells = sorted(Path(run, "spec", bench).glob("*/cells.spice"))
    if not cells:
        return ""
    return " and ".join(sorted({cells_source(path.read_text(errors="replace")) for path in cells}))


def cells_source(text):
    """The core's source, or "schematic" for a bench of a block that holds no core (ct_rail)."""
    if not any(line.split()[:2] == [".subckt", "pulser_core"] for line in text.splitlines()):
        return "schematic"
    return core_source(text)


def number(value):
    return "" if value is None else f"{value:.4g}"


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return (", ".join(parts) or "none") + (" (stretch)" if row.get("stretch") else "")


def table(run, rows, values):
    lines = ["| Row | Parameter | Measured at | Min | Typ | Max | Unit | Limit | Source |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        about = re.sub(r"\s*\((schematic|extracted core|model)\)", "", row.get("about", row["name"]))
        measured = values.get(row["name"], {})
        if measured:
            low, typical, high = spread(measured)
            source = bench_source(run, row["figure"].split(".")[0])
            cells = [conditions(measured), number(low), number(typical), number(high)]
        else:
            source = ""
            cells = ["not measured in this run", "", "", ""]
        lines.append("| " + " | ".join([row["name"], about] + cells + [row.get("unit", ""), limit(row), source]) + " |")
    return "\n".join(lines)


def replace_section(text, body):
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise ValueError("the datasheet needs exactly one pair of electrical table markers")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    return head + BEGIN + "\n" + body + "\n" + END + tail


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="sign-off output folder, e.g. build/signoff/pulser")
    parser.add_argument("--write", help="datasheet to update between its table markers")
    options = parser.parse_args()
    print(f"datasheet_tables: reading {Path(options.run).resolve()}", file=sys.stderr)
    try:
        body = table(options.run, read_rows(), read_values(Path(options.run, "spec", "values.csv")))
        if options.write:
            path = Path(options.write)
            path.write_text(replace_section(path.read_text(), body))
        else:
            print(body)
    except (OSError, ValueError) as error:
        sys.exit(f"datasheet_tables: {error}")


if __name__ == "__main__":
    main()
