"""Violations and corner slacks of the sequencer's run through the stock OpenROAD flow."""

import argparse
import json
import pathlib
import re
import sys

PROCESS = {"slow": "ss", "fast": "ff"}

ROUTE_DRC_LINES = (
    re.compile(r"\s*violation type: \S.*"),
    re.compile(r"\s*srcs:.*"),
    re.compile(r"\s*bbox = \( *[-\d.]+, *[-\d.]+ *\) - \( *[-\d.]+, *[-\d.]+ *\) on Layer \S+.*"),
)
SLACK_LINE = re.compile(r"worst slack (max|min) (\S+)")


class ReportError(Exception):
    pass


def read(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from error


def route_drc_count(path):
    """Markers in the detailed router's DRC report, three lines each; an empty report is clean."""
    lines = [line for line in read(path).splitlines() if line.strip()]
    if len(lines) % 3:
        raise ReportError(f"{path}: {len(lines)} lines do not make whole markers of three")
    for number, line in enumerate(lines):
        if not ROUTE_DRC_LINES[number % 3].fullmatch(line):
            raise ReportError(f"{path}: unparsed line {line!r}")
    return len(lines) // 3


def count(data, key, path):
    value = data.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ReportError(f"{path}: no count under {key}")
    return value


def route_metrics(path):
    """DRC markers and antenna-violating nets that the routing step records in its metrics."""
    try:
        data = json.loads(read(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error})") from error
    if not isinstance(data, dict):
        raise ReportError(f"{path}: not a table of metrics")
    return (count(data, "detailedroute__route__drc_errors", path),
            count(data, "detailedroute__antenna__violating__nets", path))


def final_drc_count(path):
    """The count that the flow's KLayout DRC step writes, a single integer."""
    text = read(path).strip()
    if not text.isdigit():
        raise ReportError(f"{path}: expected one count, read {text[:40]!r}")
    return int(text)


def corner_slacks(path, corner):
    """Worst setup and hold slack in ns from one corner's report, checked against its library."""
    names, libraries, slacks = [], [], {}
    for line in read(path).splitlines():
        if not line.strip():
            continue
        words = line.split(maxsplit=1)
        match = SLACK_LINE.fullmatch(line.strip())
        if words[0] == "corner" and len(words) == 2:
            names.append(words[1].strip())
        elif words[0] == "liberty" and len(words) == 2:
            libraries.extend(words[1].split())
        elif match:
            if match.group(1) in slacks:
                raise ReportError(f"{path}: two worst {match.group(1)} slacks")
            try:
                slacks[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ReportError(f"{path}: slack {match.group(2)!r} is not a number") from None
        else:
            raise ReportError(f"{path}: unparsed line {line!r}")

    if names != [corner]:
        raise ReportError(f"{path}: reports corner {names}, expected {corner}")
    if not libraries:
        raise ReportError(f"{path}: names no library")
    for library in libraries:
        process = re.search(r"__(tt|ss|ff|sf|fs)_", pathlib.Path(library).name)
        if not process or process.group(1) != PROCESS[corner]:
            raise ReportError(f"{path}: library {library} is not of the {corner} corner")
    if set(slacks) != {"max", "min"}:
        raise ReportError(f"{path}: missing worst {' and '.join(sorted({'max', 'min'} - set(slacks)))} slack")
    for kind, value in slacks.items():
        if value != value or abs(value) == float("inf"):
            raise ReportError(f"{path}: worst {kind} slack is {value}, so nothing was timed")
    return slacks["max"], slacks["min"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route-drc", required=True, help="detailed router's DRC report")
    parser.add_argument("--route-metrics", required=True, help="routing step's metrics (JSON)")
    parser.add_argument("--final-drc", required=True, help="count from the flow's KLayout DRC")
    parser.add_argument("--slow", required=True, help="timing report with the slow library")
    parser.add_argument("--fast", required=True, help="timing report with the fast library")
    args = parser.parse_args(argv)

    try:
        markers = route_drc_count(args.route_drc)
        metric_markers, antenna_nets = route_metrics(args.route_metrics)
        if markers != metric_markers:
            raise ReportError(f"{args.route_drc} holds {markers} markers, its metrics {metric_markers}")
        violations = markers + antenna_nets + final_drc_count(args.final_drc)
        setup_slow, hold_slow = corner_slacks(args.slow, "slow")
        setup_fast, hold_fast = corner_slacks(args.fast, "fast")
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"violations = {violations}")
    print(f"setup_slack_slow_ns = {setup_slow:.4f}")
    print(f"hold_slack_slow_ns = {hold_slow:.4f}")
    print(f"setup_slack_fast_ns = {setup_fast:.4f}")
    print(f"hold_slack_fast_ns = {hold_fast:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
