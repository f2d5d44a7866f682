import csv
import json
import math
import os
import re
import tomllib

EXTRACTED = "* pa_stack, extracted by Magic"
SCHEMATIC = "* pa_stack"
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
WHERE = re.compile(r"^([a-z0-9_]+)(?: sample (\d+))?$")


def fail(message):
    raise SystemExit(message)


def number(text, place):
    try:
        value = float(text)
    except ValueError:
        fail(f"{place}: '{text}' is not a number")
    if not math.isfinite(value):
        fail(f"{place}: {text} is not finite")
    return value


def same(first, second, digits=5):
    """Equal to the digits that signoff's table prints."""
    return abs(first - second) <= 10 ** (1 - digits) * max(abs(first), abs(second))


# CONFIGURATION

def load_config(path):
    """Rows, benches and corners of a signoff configuration, its included files first."""
    if not os.path.isfile(path):
        fail(f"{path}: no configuration")
    with open(path, "rb") as handle:
        try:
            data = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            fail(f"{path}: {error}")
    config = {"path": path, "name": os.path.splitext(os.path.basename(path))[0], "specs": [], "benches": [], "corners": []}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        part = load_config(include)
        for key in ("specs", "benches", "corners"):
            config[key] += part[key]
    config["specs"] += data.get("spec", [])
    config["benches"] += [bench["name"] for bench in data.get("bench", [])]
    config["corners"] += data.get("corner", [])

    # every row named once, with a limit
    names = [spec["name"] for spec in config["specs"]]
    for name in names:
        if names.count(name) > 1:
            fail(f"{path}: row {name} defined {names.count(name)} times")
    for spec in config["specs"]:
        if "min" not in spec and "max" not in spec:
            fail(f"{path}: row {spec['name']} has no limit")
        if "statistic" in spec:
            fail(f"{path}: row {spec['name']} is judged by its {spec['statistic']}, which these tables do not handle")
    return config


def limit(spec):
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}"
    if "min" in spec:
        return f"at least {spec['min']:g}"
    return f"at most {spec['max']:g}"


def margin(value, spec):
    margins = []
    if "min" in spec:
        margins.append(value - spec["min"])
    if "max" in spec:
        margins.append(spec["max"] - value)
    return min(margins)


def worst(figures, spec):
    """The figure nearest to or furthest past the specification's limit; the first of equals."""
    if not figures:
        fail(f"row {spec['name']}: no figure to judge")
    return min(figures, key=lambda figure: margin(figure["value"], spec))


def where_key(where, corners):
    """Corners in the configuration's order, then the samples of each corner in order."""
    match = WHERE.match(where)
    if not match:
        fail(f"'{where}' is neither a corner nor a sample")
    corner, sample = match.groups()
    place = corners.index(corner) if corner in corners else len(corners)
    return (0 if sample is None else 1, place, corner, int(sample or 0))


def expected_wheres(spec, config):
    corners = spec.get("corners", [corner["name"] for corner in config["corners"]])
    if "samples" in spec:
        typical = spec.get("corners", ["tt"])
        return {f"{corner} sample {index}" for corner in typical for index in range(1, spec["samples"] + 1)}
    return set(corners)


# SIGNOFF FILES

def read_values(path):
    if not os.path.isfile(path):
        fail(f"{path} is missing")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUE_COLUMNS:
        fail(f"{path}: the header is not {','.join(VALUE_COLUMNS)}")
    values = []
    seen = set()
    for index, cells in enumerate(lines[1:], start=2):
        place = f"{path} line {index}"
        if len(cells) != len(VALUE_COLUMNS):
            fail(f"{place}: {len(cells)} fields, not {len(VALUE_COLUMNS)}")
        row, where, text, unit, netlist = cells
        if not row or not WHERE.match(where):
            fail(f"{place}: no row, or '{where}' is neither a corner nor a sample")
        if (row, where) in seen:
            fail(f"{place}: {row} at {where} a second time")
        seen.add((row, where))
        values.append({"row": row, "where": where, "value": number(text, place), "unit": unit, "netlist": netlist})
    if not values:
        fail(f"{path}: no figures")
    return values


def split_cells(line, place):
    if not (line.startswith("|") and line.endswith("|")):
        fail(f"{place}: not a table line")
    return [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line[1:-1])]


def read_table(path):
    """signoff's summary table, one dict a row, with the numbers checked."""
    if not os.path.isfile(path):
        fail(f"{path} is missing")
    with open(path) as handle:
        lines = [line.rstrip("\n") for line in handle if line.strip()]
    if len(lines) < 3:
        fail(f"{path}: no table rows")
    if split_cells(lines[0], f"{path} line 1") != TABLE_COLUMNS:
        fail(f"{path}: the header is not {', '.join(TABLE_COLUMNS)}")
    if split_cells(lines[1], f"{path} line 2") != ["---"] * len(TABLE_COLUMNS):
        fail(f"{path} line 2: not the header's rule")
    rows = []
    for index, line in enumerate(lines[2:], start=3):
        place = f"{path} line {index}"
        cells = split_cells(line, place)
        if len(cells) != len(TABLE_COLUMNS):
            fail(f"{place}: {len(cells)} cells, not {len(TABLE_COLUMNS)}")
        row = dict(zip(TABLE_COLUMNS, cells))
        row["measured"] = not row["Status"].startswith("not measured")
        for column in ("Worst", "Least", "Greatest"):
            if row["measured"]:
                row[column.lower()] = number(row[column], f"{place} {column}")
            elif row[column]:
                fail(f"{place}: not measured, yet {column} reads {row[column]}")
        rows.append(row)
    return rows


def read_report(folder, whole):
    """Verdict of a whole `signoff run`. A partial run may lack its report."""
    path = os.path.join(folder, "report.json")
    if not os.path.isfile(path):
        if whole:
            fail(f"{path} is missing, so {folder} is not a whole signoff run")
        return None
    with open(path) as handle:
        try:
            report = json.load(handle)
        except ValueError as error:
            fail(f"{path}: {error}")
    if not isinstance(report, dict) or not isinstance(report.get("verdict"), str) or not isinstance(report.get("not_run"), list):
        fail(f"{path}: no verdict or no list of checks not run")
    if whole and (report["not_run"] or report["verdict"] == "PARTIAL"):
        fail(f"{path}: {', '.join(map(str, report['not_run'])) or 'some checks'} not run, so {folder} is not a whole run")
    return report


def post_figures(path):
    """The "name = value" lines of a post's log. Any other line holding "=" is garbled."""
    if not os.path.isfile(path):
        fail(f"{path} is missing")
    figures = {}
    with open(path) as handle:
        for index, line in enumerate(handle, start=1):
            if "=" not in line:
                continue
            match = re.fullmatch(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*", line)
            if not match:
                fail(f"{path} line {index}: not a figure: {line.strip()}")
            name, text = match.groups()
            if name in figures:
                fail(f"{path} line {index}: {name} printed a second time")
            figures[name] = number(text, f"{path} line {index}")
    if not figures:
        fail(f"{path}: no figures")
    return figures


# NETLIST MARK

def netlist_mark(folder):
    """extracted or schematic, from the pa_stack header line of the run folder's cells.spice."""
    if not os.path.isdir(folder):
        fail(f"{folder}: no run folder")
    path = os.path.join(folder, "cells.spice")
    if not os.path.isfile(path):
        fail(f"{path} is missing, so the netlist of this run is unknown")
    with open(path, errors="replace") as handle:
        heads = {line.rstrip() for line in handle if line.startswith(SCHEMATIC)}
    extracted = EXTRACTED in heads
    schematic = SCHEMATIC in heads
    if extracted and schematic:
        fail(f"{path}: holds pa_stack both extracted and from the schematic")
    if not (extracted or schematic):
        fail(f"{path}: says neither '{EXTRACTED}' nor '{SCHEMATIC}'")
    return "extracted" if extracted else "schematic"


def summary(figures, extracted="extracted"):
    """One mark for a row, or each mark with the places that gave it."""
    words = {"extracted": extracted, "schematic": "schematic"}
    kinds = sorted({figure["mark"] for figure in figures})
    if len(kinds) == 1:
        return words[kinds[0]]
    return "; ".join(f"{words[kind]} at {', '.join(f['where'] for f in figures if f['mark'] == kind)}" for kind in kinds)


# RUNS

def match_table(table, config, whole, path):
    """Name each table row by its configuration row. signoff keeps the configuration's order."""
    specs = config["specs"]
    index = 0
    for row in table:
        while index < len(specs) and specs[index].get("about", specs[index]["name"]) != row["Row"]:
            if whole:
                fail(f"{path}: row {specs[index]['name']} of {config['path']} is missing")
            index += 1
        if index == len(specs):
            fail(f"{path}: '{row['Row']}' is no row of {config['path']}, or out of order")
        row["name"] = specs[index]["name"]
        index += 1
    if whole and index < len(specs):
        fail(f"{path}: row {specs[index]['name']} of {config['path']} is missing")


def check_row(row, figures, spec, path):
    """The table's worst, least and greatest must be those of values.csv."""
    name = spec["name"]
    if not row["measured"]:
        if figures:
            fail(f"{path}: {name} is not measured, yet values.csv holds it")
        return
    if not figures:
        fail(f"{path}: {name} has a worst of {row['Worst']} but no figure in values.csv")
    found = worst(figures, spec)
    values = [figure["value"] for figure in figures]
    if not same(row["worst"], found["value"]):
        fail(f"{path}: worst of {name} is {row['Worst']}, values.csv gives {found['value']:.5g} at {found['where']}")
    if row["Where"] not in [f["where"] for f in figures if f["value"] == found["value"]]:
        fail(f"{path}: worst of {name} is at {row['Where']}, values.csv gives {found['where']}")
    if not (same(row["least"], min(values)) and same(row["greatest"], max(values))):
        fail(f"{path}: {name} spans {row['Least']} to {row['Greatest']}, values.csv {min(values):.5g} to {max(values):.5g}")


def load_run(folder, config, whole):
    """Figures of one run folder, each with the netlist mark of the run folder that made it."""
    base = os.path.basename(os.path.normpath(folder))
    if base.split(".")[0] != config["name"]:
        fail(f"{folder} is not a run of {config['path']}")
    if not os.path.isdir(folder):
        fail(f"{folder}: no run folder, which `signoff run {config['path']}` writes")
    report = read_report(folder, whole)
    values_path = os.path.join(folder, "spec", "values.csv")
    table_path = os.path.join(folder, "spec", "table.md")
    values = read_values(values_path)
    table = read_table(table_path)
    match_table(table, config, whole, table_path)
    specs = {spec["name"]: spec for spec in config["specs"]}

    # each figure's bench and run folder
    for value in values:
        spec = specs.get(value["row"])
        if spec is None:
            fail(f"{values_path}: {value['row']} is no row of {config['path']}")
        if value["unit"] != spec.get("unit", ""):
            fail(f"{values_path}: {value['row']} in '{value['unit']}', the row says '{spec.get('unit', '')}'")
        bench = spec["figure"].split(".")[0]
        if bench not in config["benches"]:
            fail(f"{config['path']}: row {spec['name']} reads {spec['figure']}, from no bench")
        value["bench"] = bench
        value["folder"] = os.path.join(folder, "spec", bench, value["where"].replace(" ", "_"))
        value["mark"] = netlist_mark(value["folder"])

    # table against values
    for row in table:
        figures = [value for value in values if value["row"] == row["name"]]
        check_row(row, figures, specs[row["name"]], table_path)
    if {value["row"] for value in values} - {row["name"] for row in table}:
        fail(f"{values_path}: rows missing from {table_path}")

    # a whole run has every corner of every measured row
    if whole:
        for row in table:
            if row["measured"]:
                wheres = {value["where"] for value in values if value["row"] == row["name"]}
                missing = expected_wheres(specs[row["name"]], config) - wheres
                if missing:
                    fail(f"{values_path}: {row['name']} has no figure at {', '.join(sorted(missing))}")
    return {"folder": folder, "config": config, "report": report, "values": values, "table": table,
            "values_path": values_path, "table_path": table_path}
