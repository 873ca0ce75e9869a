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
    "gain_swing": "extracted OTA, rest schematic",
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
    "overrange": "extracted OTA, rest schematic",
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
    if word == "missed" and name in pending:
        return "missed, pending"
    return word


def collect(folder, config_path, root):
    """The datasheet's rows of one run: name, limit, worst, where, status, source.

    Worst, Where and Status are signoff's own, from spec/table.md; the configuration gives each row's
    name, limit and bench.  A bench that runs once (no_corners) is reported at tt by signoff and as
    "once" here.
    """
    folder = Path(folder)
    config = read_config(config_path, root)
    specs = config.get("spec", [])
    table = read_table(folder / "spec" / "table.md")
    pending = pending_rows(folder)
    drawn = {cell.get("name") for cell in config.get("cell", []) if cell.get("layout")}
    once = {bench.get("name") for bench in config.get("bench", []) if bench.get("no_corners")}

    if len(table) != len(specs):
        raise DatasheetError(f"{folder}: {len(table)} rows in the table, {len(specs)} in {config_path}")

    rows = []
    for spec, line in zip(specs, table):
        name, low, high = spec["name"], spec.get("min"), spec.get("max")
        if line["Row"] != (spec.get("about") or name):
            raise DatasheetError(f"{folder}: table row {line['Row'][:40]!r} is not row {name} of {config_path}")
        bench = spec["figure"].split(".")[0]
        if bench not in SOURCES:
            raise DatasheetError(f"row {name}: bench {bench} has no source in the datasheet's table")
        source = SOURCES[bench]

        # the stage config simulates the OTA extracted only while its layout key is set
        if "extracted" in source and config.get("kind") == "models" and "ota" not in drawn:
            raise DatasheetError(f"row {name}: {source}, but {config_path} gives the OTA no layout")

        status = status_word(line["Status"], name, pending)
        if status in ("pending", "not measured"):
            value = where = ""
        else:
            if not line["Worst"] or not line["Where"]:
                raise DatasheetError(f"row {name}: {status}, but the table gives no worst value")
            value, where = f"{line['Worst']} {line['Unit']}".strip(), line["Where"]
            if bench in once:
                if where != "tt":
                    raise DatasheetError(f"row {name}: bench {bench} runs once, but the table has it at {where}")
                where = "once"
        rows.append({"name": name, "limit": limit_text(low, high, spec.get("unit", "")), "worst": value,
                     "where": where, "status": status, "source": source})
    return rows


def table_line(folder, name, root=None):
    """signoff's table line of one row of the configuration that a build folder ran."""
    config = read_config(*run_config(folder, root))
    table = read_table(Path(folder) / "spec" / "table.md")
    names = [spec["name"] for spec in config.get("spec", [])]
    if name not in names or len(names) != len(table):
        raise DatasheetError(f"{folder}: no table line for row {name}")
    return table[names.index(name)]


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


def run_folder(folder, root=None):
    """A build folder as the project names it, relative to the project's root (build/signoff/NAME)."""
    config, root = run_config(folder, root)
    try:
        return Path(folder).resolve().relative_to(root.resolve()).as_posix()
    except ValueError:
        raise DatasheetError(f"{folder}: not inside the project {root}") from None


def run_words(folder, root=None):
    """The run of a build folder by its commit and relative folder; a run with no commit fails."""
    commit = recorded_commit(folder)
    if not commit:
        raise DatasheetError(f"{folder}: no commit recorded (.ci/run writes build/signoff/commit)")
    return f"{run_folder(folder, root)} (commit {commit})"


def render(template, runs, source="doc/datasheet.in.md"):
    """The template with its marker line replaced by the table of every run's rows.

    runs holds (words, rows) for each run, words naming the run as run_words does.
    """
    lines = template.splitlines()
    if lines.count(MARKER) != 1:
        raise DatasheetError(f"the template needs the line {MARKER} exactly once")
    table = ["| Row | Limit | Worst | Where | Status | From |", "|---|---|---|---|---|---|"]
    for _, rows in runs:
        for row in rows:
            table.append("| " + " | ".join(row[key] for key in ("name", "limit", "worst", "where", "status",
                                                                   "source")) + " |")
    names = " and ".join(words for words, _ in runs)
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
            runs.append((run_words(folder, args.root), collect(folder, *run_config(folder, args.root))))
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
