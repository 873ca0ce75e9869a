"""Writes the datasheet from a template and the spec tables of whole signoff runs."""

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

# a bench with a row must be here, so that the datasheet says where its figure comes from
SOURCES = {
    "settle": "extracted OTA, rest schematic",
    "gain": "extracted OTA, rest schematic",
    "loop": "extracted OTA, rest schematic",
    "teststep": "extracted OTA, rest schematic",
    "power": "extracted OTA, rest schematic",
    "ramp": "extracted OTA, rest schematic",
    "noise": "extracted OTA, rest schematic",
    "cmloop": "extracted OTA, rest schematic",
    "boost": "extracted OTA, rest schematic",
    "startup": "extracted OTA, rest schematic",
    "cmshift": "extracted OTA, rest schematic",
    "cmbias": "extracted OTA, rest schematic",
    "comp": "comparator alone, schematic",
    "dacctl": "dacctl alone, schematic",
    "model": "model vs transistors",
    "logic": "RTL in Icarus",
    "flow": "routed sequencer",
    "ota_gain": "extracted OTA",
}

MARKER = "<!-- results -->"
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
STATUS = re.compile(r"(met|missed|measured|not measured)( on the schematic)?( \(stretch\))?")


class DatasheetError(Exception):
    pass


def read_config(path, root):
    """A configuration with the [[spec]], [[cell]] and [[corner]] entries of the files it includes."""
    try:
        config = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from error
    includes = config.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        included = read_config(Path(root) / name, root)
        for key in ("spec", "cell", "corner"):
            config[key] = included.get(key, []) + config.get(key, [])
        config.setdefault("kind", included.get("kind"))
    return config


def margin(value, low, high):
    """How far a value lies inside its limits; negative outside."""
    return min([sign * (value - bar) for sign, bar in ((1, low), (-1, high)) if bar is not None], default=0)


def worst(values, low, high):
    """The (value, where) pair nearest to or furthest past a limit, the first of equals."""
    if not values:
        raise DatasheetError("no values to pick the worst from")
    return min(values, key=lambda pair: margin(pair[0], low, high))


def limit_words(low, high):
    """The limit as signoff's own table writes it."""
    return ", ".join(f"at {word} {bar:.7g}" for word, bar in (("least", low), ("most", high))
                     if bar is not None) or "no limit"


def limit_text(low, high, unit):
    unit = f" {unit}" if unit else ""
    if low is not None and high is not None:
        return f"{low:.7g} to {high:.7g}{unit}"
    if low is not None:
        return f"at least {low:.7g}{unit}"
    if high is not None:
        return f"at most {high:.7g}{unit}"
    return "none"


def read_table(path):
    """Rows of spec/table.md as dictionaries keyed by its header."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from error

    # about texts escape their own bars
    def cells(line):
        if not (line.startswith("|") and line.endswith("|")):
            raise DatasheetError(f"{path}: not a table line: {line[:60]}")
        return [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line[1:-1])]

    if len(lines) < 3 or cells(lines[0]) != TABLE_HEADER or set(lines[1]) != {"|", "-"}:
        raise DatasheetError(f"{path}: not signoff's spec table")
    rows = []
    for line in lines[2:]:
        found = cells(line)
        if len(found) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}: {len(found)} cells in: {line[:60]}")
        rows.append(dict(zip(TABLE_HEADER, found)))
    return rows


def read_values(path):
    """Every value of spec/values.csv: a dictionary of row name to a list of (value, where, unit, netlist)."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from error
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields")
        name, where, text, unit, netlist = fields
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: value {text!r} is not a number") from None
        if not math.isfinite(value) or not name or not where:
            raise DatasheetError(f"{path}:{number}: incomplete line")
        values.setdefault(name, []).append((value, where, unit, netlist))
    return values


def pending_rows(folder):
    """Names of the spec items that the run's report holds as pending."""
    path = Path(folder) / "report.json"
    try:
        report = json.loads(path.read_text())
        items = report["checks"]["spec"]["items"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: no spec items ({error})") from error
    return {item["name"] for item in items if item.get("pending")}


def recorded_commit(folder):
    """The commit that a run recorded, or None."""
    folder = Path(folder)
    for path in (folder / "commit", folder.parent / "commit"):
        if path.is_file():
            return path.read_text().strip() or None
    try:
        return json.loads((folder / "report.json").read_text()).get("commit")
    except (OSError, ValueError):
        return None


def status_word(text, name, pending):
    match = STATUS.fullmatch(text)
    if not match:
        raise DatasheetError(f"row {name}: unknown status {text!r}")
    word, stretch = match.group(1), bool(match.group(3))
    if word == "not measured":
        return "pending" if name in pending else "not measured"
    if word == "missed" and stretch:
        return "stretch missed"
    return word


def collect(folder, config_path, root):
    """The datasheet's rows of one run: name, limit, worst, where, status, source."""
    folder = Path(folder)
    config = read_config(config_path, root)
    specs = config.get("spec", [])
    table = read_table(folder / "spec" / "table.md")
    values = read_values(folder / "spec" / "values.csv")
    pending = pending_rows(folder)
    drawn = {cell.get("name") for cell in config.get("cell", []) if cell.get("layout")}

    if len(table) != len(specs):
        raise DatasheetError(f"{folder}: {len(table)} rows in the table, {len(specs)} in {config_path}")
    unknown = set(values) - {spec["name"] for spec in specs}
    if unknown:
        raise DatasheetError(f"{folder}: values of rows not in {config_path}: {', '.join(sorted(unknown))}")

    rows = []
    for spec, line in zip(specs, table):
        name, low, high = spec["name"], spec.get("min"), spec.get("max")
        unit = spec.get("unit", "")
        if line["Row"] != (spec.get("about") or name) or line["Limit"] != limit_words(low, high):
            raise DatasheetError(f"{folder}: table row {line['Row'][:40]!r} is not row {name} of {config_path}")
        bench = spec["figure"].split(".")[0]
        if bench not in SOURCES:
            raise DatasheetError(f"row {name}: bench {bench} has no source in the datasheet's table")
        source = SOURCES[bench]

        # the stage config simulates the OTA extracted only while its layout key is set
        if "extracted" in source and config.get("kind") == "models" and "ota" not in drawn:
            raise DatasheetError(f"row {name}: {source}, but {config_path} gives the OTA no layout")
        if config.get("kind") == "analog" and any(value[3] != "layout" for value in values.get(name, [])):
            raise DatasheetError(f"row {name}: {source}, but values.csv has it off the layout")

        status = status_word(line["Status"], name, pending)
        found = values.get(name, [])
        if any(value[2] != unit for value in found):
            raise DatasheetError(f"row {name}: values.csv gives another unit than {unit!r}")
        if status in ("pending", "not measured"):
            if found:
                raise DatasheetError(f"row {name}: values.csv has values of a row not measured")
            value = where = ""
        else:
            number, where = worst([(value[0], value[1]) for value in found], low, high)
            value = f"{number:.5g}"
            if (value, where) != (line["Worst"], line["Where"]):
                raise DatasheetError(f"row {name}: worst {value} at {where}, the table says "
                                     f"{line['Worst']} at {line['Where']}")
            value = f"{value} {unit}".strip()
        rows.append({"name": name, "limit": limit_text(low, high, unit), "worst": value, "where": where,
                     "status": status, "source": source})
    return rows


def run_config(folder, root=None):
    """The configuration that a build folder ROOT/build/signoff/NAME ran, and its root."""
    folder = Path(folder).resolve()
    root = Path(root) if root else folder.parents[2]
    return root / "signoff" / f"{folder.name}.toml", root


def spec_row(folder, name):
    """One [[spec]] row of the configuration that a build folder ran."""
    config = read_config(*run_config(folder))
    for spec in config.get("spec", []):
        if spec["name"] == name:
            return spec
    raise DatasheetError(f"{folder}: its configuration has no row {name}")


def run_words(folder):
    commit = recorded_commit(folder)
    return f"{folder} (commit {commit})" if commit else f"{folder} (no commit recorded)"


def render(template, runs, source="doc/datasheet.in.md"):
    """The template with its marker line replaced by the table of every run's rows."""
    lines = template.splitlines()
    if lines.count(MARKER) != 1:
        raise DatasheetError(f"the template needs the line {MARKER} exactly once")
    table = ["| Row | Limit | Worst | Where | Status | From |", "|---|---|---|---|---|---|"]
    for _, rows in runs:
        for row in rows:
            table.append("| " + " | ".join(row[key] for key in ("name", "limit", "worst", "where", "status",
                                                                   "source")) + " |")
    names = " and ".join(run_words(folder) for folder, _ in runs)
    table += ["", f"Figures from the signoff runs in {names}."]
    index = lines.index(MARKER)
    header = f"<!-- Generated by scripts/datasheet.py from {names}. Edit {source} instead. -->"
    return "\n".join([header, *lines[:index], *table, *lines[index + 1:]]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folders", nargs="*", default=["build/signoff/mdac", "build/signoff/ota"],
                        help="signoff build folders, each ROOT/build/signoff/NAME")
    parser.add_argument("--root", help="project whose signoff/NAME.toml ran (default: three levels above each folder)")
    parser.add_argument("--template", default="doc/datasheet.in.md")
    parser.add_argument("--output", default="doc/datasheet.md")
    args = parser.parse_args(argv)

    try:
        runs = []
        for folder in args.folders:
            runs.append((folder, collect(folder, *run_config(folder, args.root))))
        try:
            template = Path(args.template).read_text()
        except OSError as error:
            raise DatasheetError(f"{args.template}: {error.strerror}") from error
        text = render(template, runs, args.template)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
