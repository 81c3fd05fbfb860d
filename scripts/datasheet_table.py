#!/usr/bin/env python3
"""Write the datasheet's figure table from a signoff spec folder and the configuration's rows."""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
VALUE_COLUMNS = ("row", "where", "value", "unit", "netlist")
TABLE_COLUMNS = ("Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status")
EXTRACTED_MARK = "extracted by Magic"


class TableError(Exception):
    pass


# CONFIGURATION

def read_rows(config):
    """Corners and [[spec]] rows of a configuration and of the limits file that it includes."""
    config = Path(config)
    if not config.is_file():
        raise TableError(f"{config}: no such configuration")
    try:
        top = tomllib.loads(config.read_text())
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{config}: {error}") from None
    documents = []
    if "include" in top:
        limits = ROOT / top["include"] if not Path(top["include"]).is_absolute() else Path(top["include"])
        if not limits.is_file():
            raise TableError(f"{config}: included file {top['include']} not found")
        documents.append(("specification", tomllib.loads(limits.read_text())))
    documents.append(("own", top))

    corners, rows = [], []
    for origin, document in documents:
        corners += [corner["name"] for corner in document.get("corner", [])]
        for spec in document.get("spec", []):
            for key in ("name", "figure", "about"):
                if key not in spec:
                    raise TableError(f"{config}: a row has no {key}")
            if "min" not in spec and "max" not in spec:
                raise TableError(f"{config}: row {spec['name']} has no limit")
            rows.append(dict(spec, origin=origin))
    if not corners:
        raise TableError(f"{config}: no corners")
    names = [row["name"] for row in rows]
    if len(set(names)) != len(names):
        raise TableError(f"{config}: a row name is given twice")
    return corners, rows


# SPEC FOLDER

def read_values(path, rows, corners):
    """values.csv as {row: [(corner, where, value)]}."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    units = {row["name"]: row.get("unit", "") for row in rows}
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        header = reader.fieldnames or []
        missing = [column for column in VALUE_COLUMNS if column not in header]
        if missing:
            raise TableError(f"{path}: no column {', '.join(missing)} (has {', '.join(header) or 'nothing'})")
        for number, record in enumerate(reader, start=2):
            if None in record or None in record.values():
                raise TableError(f"{path}:{number}: the line does not have {len(header)} fields")
            name = record["row"]
            if name not in units:
                raise TableError(f"{path}:{number}: row {name!r} is not in the configuration")
            if record["unit"] != units[name]:
                raise TableError(f"{path}:{number}: unit {record['unit']!r} where {name} has {units[name]!r}")
            corner = record["where"].split(" ", 1)[0]
            if corner not in corners:
                raise TableError(f"{path}:{number}: {record['where']!r} names no corner of the configuration")
            try:
                value = float(record["value"])
            except ValueError:
                raise TableError(f"{path}:{number}: not a number: {record['value']!r}") from None
            if not math.isfinite(value):
                raise TableError(f"{path}:{number}: not a finite number: {record['value']!r}")
            values.setdefault(name, []).append((corner, record["where"], value))
    return values


def read_status(path, rows):
    """The Status and Worst columns of table.md, by row name (table.md names rows by their about text)."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise TableError(f"{path}: no table")

    def cells(line, number):
        if not (line.startswith("|") and line.endswith("|")):
            raise TableError(f"{path}:{number}: not a table line")
        return [cell.strip() for cell in line[1:-1].split("|")]

    header = cells(lines[0], 1)
    missing = [column for column in TABLE_COLUMNS if column not in header]
    if missing:
        raise TableError(f"{path}: no column {', '.join(missing)} (has {', '.join(header)})")
    by_about = {row["about"]: row["name"] for row in rows}
    status = {}
    for number, line in enumerate(lines[2:], start=3):
        fields = cells(line, number)
        if len(fields) != len(header):
            raise TableError(f"{path}:{number}: {len(fields)} cells where the header has {len(header)}")
        record = dict(zip(header, fields))
        name = by_about.get(record["Row"])
        if name is None:
            raise TableError(f"{path}:{number}: row {record['Row'][:60]!r} is not in the configuration")
        if name in status:
            raise TableError(f"{path}:{number}: row {name} is listed twice")
        status[name] = record
    absent = [row["name"] for row in rows if row["name"] not in status]
    if absent:
        raise TableError(f"{path}: no line for {', '.join(absent)}")
    return status


def bench_source(spec_dir, bench):
    """extracted int1 or schematic, from the cells that the bench's runs simulated."""
    folder = Path(spec_dir) / bench
    cells = sorted(folder.glob("*/cells.spice"))
    if not cells:
        raise TableError(f"{folder}: no run with a cells.spice")
    extracted = {EXTRACTED_MARK in path.read_text() for path in cells}
    if len(extracted) != 1:
        raise TableError(f"{folder}: some runs simulate the extracted int1 and some do not")
    return "extracted int1" if extracted.pop() else "schematic"


# FIGURES

def worst(row, values):
    pick = max if "max" in row else min
    return pick(values)


def margin(row, value):
    return row["max"] - value if "max" in row else value - row["min"]


def limit_text(row):
    if "max" in row and "min" in row:
        return f"{row['min']:g} to {row['max']:g}"
    return f"at most {row['max']:g}" if "max" in row else f"at least {row['min']:g}"


def decimals(row):
    """Four significant digits of the limit, or three of the figure where the limit is zero."""
    limit = abs(row.get("max", row.get("min")))
    if limit == 0:
        return None
    return max(0, 3 - math.floor(math.log10(limit)))


def number(value, places):
    if places is None:
        return f"{value:.3g}"
    text = f"{value:.{places}f}"
    return "0" + text[2:] if text.startswith("-0") and float(text) == 0 else text


def build(spec_dir, config):
    spec_dir = Path(spec_dir)
    if not spec_dir.is_dir():
        raise TableError(f"{spec_dir}: no such spec folder")
    corners, rows = read_rows(config)
    values = read_values(spec_dir / "values.csv", rows, corners)
    status = read_status(spec_dir / "table.md", rows)

    lines = []
    for row in rows:
        name = row["name"]
        bench = row["figure"].split(".", 1)[0]
        places = decimals(row)
        found = values.get(name, [])
        record = status[name]
        if bench == "model":
            source = "model"
        elif found:
            source = bench_source(spec_dir, bench)
        else:
            source = "not run"
        cells, figures = [], []
        for corner in corners:
            here = [value for where_corner, _, value in found if where_corner == corner]
            if here:
                figures += here
                cells.append(number(worst(row, here), places) + (f" ({len(here)})" if len(here) > 1 else ""))
            else:
                cells.append("")
        if figures:
            least = worst(row, figures)
            printed = float(record["Worst"])
            if not math.isclose(least, printed, rel_tol=1e-3, abs_tol=1e-12):
                raise TableError(f"row {name}: worst {least:g} in values.csv against {printed:g} in table.md")
            margin_text = number(margin(row, least), places)
        else:
            margin_text = ""
        kind = "stretch" if row.get("stretch") else ("own" if row["origin"] == "own" else "specification")
        lines.append([name, row["about"], kind, limit_text(row), *cells, row.get("unit", ""), margin_text, source,
                      record["Status"]])
    return corners, lines


# OUTPUT

def write_rst(corners, lines, run, out):
    header = ["row", "requirement", "kind", "limit", *corners, "unit", "margin", "source", "status"]
    text = [f".. Generated by scripts/datasheet_table.py from {run}. Do not edit.", "",
            ".. list-table::", "   :header-rows: 1", "   :widths: auto", ""]
    for line in [header] + lines:
        text.append(f"   * - {line[0]}")
        text += [f"     - {cell}" if cell else "     -" for cell in line[1:]]
    Path(out).write_text("\n".join(text) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="spec folder of a signoff run (values.csv, table.md and run folders)")
    parser.add_argument("--run", required=True, help="the run, as the table names it")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "nelka_sigma.toml"))
    parser.add_argument("-o", "--out", required=True)
    args = parser.parse_args(argv)
    if not args.run.strip():
        parser.error("--run is empty")
    try:
        corners, lines = build(args.spec, args.config)
    except TableError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    write_rst(corners, lines, args.run, args.out)
    print(f"rows = {len(lines)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
