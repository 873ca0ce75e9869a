"""flow bench: the sequencer through the stock OpenROAD flow on sky130hd, then its violations and slacks."""

import argparse
import json
import os
import pathlib
import shutil
import subprocess
import sys
import time

from measure import flow

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
SEED = 42
CORES = 2

# One library at a time, so that every clock latency belongs to the corner judged.
TIMING = """\
foreach library {{{libraries}}} {{ read_liberty $library }}
read_db {{{odb}}}
read_sdc {{{sdc}}}
read_spef {{{spef}}}
set_propagated_clock [all_clocks]
check_setup -verbose

sta::redirect_string_begin
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
set slacks [sta::redirect_string_end]
set report [open {{{report}}} w]
puts $report "corner {corner}"
puts $report "liberty {libraries}"
puts -nonewline $report $slacks
close $report

report_checks -path_delay min_max -format full_clock_expanded -digits 3
report_check_types -violators -max_slew -max_capacitance -max_fanout
"""


def run(command, log, cwd):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=cwd, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode:
        tail = pathlib.Path(log).read_text().splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        raise SystemExit(f"flow: {command[0]} {' '.join(command[1:3])} failed, see {log}")


def flow_variables(make, names, work):
    output = subprocess.run(make + [f"print-{name}" for name in names], cwd=work,
                            capture_output=True, text=True, check=True).stdout
    values = {}
    for line in output.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise SystemExit(f"flow: the flow does not set {', '.join(missing)}")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.out:
        raise SystemExit("flow: give --out or set SIGNOFF_DIR")
    if "FLOW_HOME" not in os.environ:
        raise SystemExit("flow: FLOW_HOME is not set")

    out = pathlib.Path(args.out).resolve()
    work = out / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # yosys-abc hangs with a long TMPDIR
    os.environ["TMPDIR"] = "/tmp"
    make = ["make", "-f", str(pathlib.Path(os.environ["FLOW_HOME"]) / "Makefile"),
            f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"OR_SEED={SEED}", f"NUM_CORES={CORES}"]

    # flow and its final DRC
    start = time.monotonic()
    run(make + ["finish"], out / "flow.log", work)
    run(make + ["drc"], out / "drc.log", work)
    elapsed = time.monotonic() - start

    names = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES"]
    places = flow_variables(make, names, work)
    results = pathlib.Path(places["RESULTS_DIR"])
    reports = pathlib.Path(places["REPORTS_DIR"])
    logs = pathlib.Path(places["LOG_DIR"])

    # slacks, one corner at a time
    for corner in ("slow", "fast"):
        script = out / f"timing_{corner}.tcl"
        script.write_text(TIMING.format(
            libraries=places[f"{corner.upper()}_LIB_FILES"], odb=results / "6_final.odb", sdc=SDC,
            spef=results / "6_final.spef", report=out / f"slack_{corner}.rpt", corner=corner))
        run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
            out / f"timing_{corner}.log", out)

    try:
        metrics = json.loads((logs / "6_report.json").read_text())
        cells = metrics["finish__design__instance__count__stdcell"]
        print(f"flow: {cells} cells without fill, {elapsed:.0f} s from RTL to DRC, in {work}",
              file=sys.stderr)
    except (OSError, ValueError, KeyError) as error:
        print(f"flow: no cell count ({error})", file=sys.stderr)
        return 1

    return flow.main(["--route-drc", str(reports / "5_route_drc.rpt"),
                      "--route-metrics", str(logs / "5_2_route.json"),
                      "--final-drc", str(reports / "6_drc_count.rpt"),
                      "--slow", str(out / "slack_slow.rpt"),
                      "--fast", str(out / "slack_fast.rpt")])


if __name__ == "__main__":
    sys.exit(main())
