"""startup bench: the settled residue from a biased run, then the stage powered up from zero."""

import os
import pathlib
import re
import subprocess
import sys

from measure import startup

ROOT = pathlib.Path.cwd()
BENCHES = ROOT / "benches"

# the start-up deck's 25 conversions begin with the amplify phase at 1 us, as the ramp ends;
# the reference starts from its operating point in the sampling phase, amplifying from 100 ns
STARTUP_FIRST = "1044.5e-9"
REFERENCE_FIRST = "144.5e-9"


def assemble(name):
    """The deck with signoff's header and cells, and absolute paths for its includes."""
    lines = (BENCHES / name).read_text().splitlines()
    body = "\n".join(lines[1:])
    body = body.replace(".include ../cells/", f".include {ROOT}/cells/")
    body = re.sub(r"^\.include (\w+\.inc)$", rf".include {BENCHES}/\1", body, flags=re.MULTILINE)
    return (f"{lines[0]}\n.include {os.environ['SIGNOFF_HEADER']}\n"
            f".include {os.environ['SIGNOFF_NETLIST']}\n{body}\n")


def simulate(folder, name):
    deck = folder / name
    deck.write_text(assemble(name))
    log = folder / (deck.stem + ".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    errors = [line for line in log.read_text().splitlines() if line.startswith("Error")]
    if result.returncode != 0 or errors:
        sys.stderr.write(f"startup: {name} failed (exit {result.returncode}); see {log}\n")
        for line in errors[:5]:
            sys.stderr.write(f"  {line}\n")
        sys.exit(1)


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    simulate(folder, "startup_reference.sp")
    simulate(folder, "startup.sp")
    return startup.main([str(folder / "startup.txt"), str(folder / "startup_reference.txt"),
                         "--first", STARTUP_FIRST, "--reference-first", REFERENCE_FIRST,
                         "--count", "25", "--reference-count", "5",
                         "--residues", str(folder / "residues.txt")])


if __name__ == "__main__":
    sys.exit(main())
