"""Decks of the command benches, run through signoff's header and netlist."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path.cwd()
BENCHES = ROOT / "benches"


def assemble(name, extra=""):
    """The deck with signoff's header and cells, and absolute paths for its includes."""
    lines = (BENCHES / name).read_text().splitlines()
    body = "\n".join(lines[1:])
    body = body.replace(".include ../cells/", f".include {ROOT}/cells/")
    body = re.sub(r"^\.include (\w+\.inc)$", rf".include {BENCHES}/\1", body, flags=re.MULTILINE)
    body = body.replace("$ROOT", str(ROOT))
    return (f"{lines[0]}\n.include {os.environ['SIGNOFF_HEADER']}\n"
            f".include {os.environ['SIGNOFF_NETLIST']}\n{extra}\n{body}\n")


def simulate(folder, name, extra=""):
    """Run one deck in folder and return its log; any ngspice error ends the bench."""
    deck = folder / name
    deck.write_text(assemble(name, extra))
    log = folder / (deck.stem + ".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = log.read_text()
    errors = [line for line in text.splitlines() if line.startswith("Error")]
    if result.returncode != 0 or errors:
        sys.stderr.write(f"{deck.stem}: failed (exit {result.returncode}); see {log}\n")
        for line in errors[:5]:
            sys.stderr.write(f"  {line}\n")
        sys.exit(1)
    return text


def printed(text, name):
    """The one value that a deck's log prints under name; none or several ends the bench."""
    found = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.MULTILINE)
    if len(found) != 1:
        sys.stderr.write(f"expected one {name} in the log, found {len(found)}\n")
        sys.exit(1)
    return float(found[0])
