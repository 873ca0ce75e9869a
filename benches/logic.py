"""logic bench: the sequencer's self-checking testbench and its reset test in Icarus."""

import argparse
import os
import pathlib
import re
import subprocess
import sys

FIGURE = re.compile(r"^(\w+) = (\d+)$")


class BenchError(Exception):
    pass


def build(folder, top, sources):
    image = folder / f"{top}.vvp"
    for source in sources:
        if not source.is_file():
            raise BenchError(f"{top}: no source {source}")
    result = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image)] + [str(s) for s in sources],
                            capture_output=True, text=True)
    (folder / f"{top}_build.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{top} did not compile:\n{result.stdout}{result.stderr}")
    return image


def run(folder, top, image):
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / f"{top}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{top} ended with status {result.returncode}:\n{result.stdout}{result.stderr}")
    return result.stdout


def read_output(top, text, total):
    """Figures and remarks of one testbench, which must end with its finish line."""
    figures = {}
    remarks = []
    finished = False
    for line in text.splitlines():
        if finished:
            raise BenchError(f"{top}: output after its finish line: {line!r}")
        if line == f"{top} finished":
            finished = True
            continue
        match = FIGURE.match(line)
        if match:
            if match.group(1) in figures:
                raise BenchError(f"{top}: {match.group(1)} printed twice")
            figures[match.group(1)] = int(match.group(2))
        elif "=" in line:
            raise BenchError(f"{top}: unreadable line {line!r}")
        else:
            remarks.append(line)
    if not finished:
        raise BenchError(f"{top}: no finish line")
    if total not in figures:
        raise BenchError(f"{top}: no {total}")
    return figures, remarks


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--rtl", type=pathlib.Path, default=pathlib.Path("rtl/mdac_seq.sv"))
    parser.add_argument("--model", type=pathlib.Path, default=pathlib.Path("rtl/mdac_model.sv"))
    parser.add_argument("--seq-tb", type=pathlib.Path, default=pathlib.Path("benches/logic/seq_tb.sv"))
    parser.add_argument("--reset-tb", type=pathlib.Path, default=pathlib.Path("benches/logic/reset_tb.sv"))
    parser.add_argument("--out", type=pathlib.Path, help="working folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    folder = args.out or (pathlib.Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else None)
    if folder is None:
        print("logic: no working folder (--out or $SIGNOFF_DIR)", file=sys.stderr)
        return 1
    folder.mkdir(parents=True, exist_ok=True)

    try:
        image = build(folder, "seq_tb", [args.rtl, args.model, args.seq_tb])
        seq_figures, seq_remarks = read_output("seq_tb", run(folder, "seq_tb", image), "bench_failures")
        checks = {name: value for name, value in seq_figures.items() if name.startswith("failures_")}
        if not checks or sum(checks.values()) != seq_figures["bench_failures"]:
            raise BenchError("seq_tb: bench_failures is not the sum of its checks")

        image = build(folder, "reset_tb", [args.rtl, args.reset_tb])
        reset_figures, reset_remarks = read_output("reset_tb", run(folder, "reset_tb", image),
                                                   "reset_unknown_outputs")
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for line in seq_remarks + reset_remarks:
        print(line)
    for name, value in checks.items():
        print(f"{name} = {value}")
    print(f"bench_failures = {seq_figures['bench_failures']}")
    print(f"reset_unknown_outputs = {reset_figures['reset_unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
