"""Wiring capacitance of each differential pair of the extracted OTA, for runs/ota_parasitics.md."""

import argparse
import pathlib
import re
import sys
from collections import defaultdict

# every differential pair, as Magic names its halves; each must match within LIMIT percent
PAIRS = [("inp", "inn", "summing nodes"), ("outp", "outn", "outputs"), ("sensep", "sensen", "CMFB sensing"),
         ("xcmfb_tcp", "xcmfb_tcn", "CMFB switched capacitor, top plates"),
         ("xcmfb_bcp", "xcmfb_bcn", "CMFB switched capacitor, bottom plates"),
         ("fp", "fn", "folding nodes"), ("sp", "sn", "NMOS cascode sources"),
         ("xbn_fa", "xbn_fb", "booster_n folding nodes"), ("xbp_fa", "xbp_fb", "booster_p folding nodes"),
         ("bnp", "bnn", "booster_n outputs, strap to pgp/pgn"), ("pgp", "pgn", "PMOS cascode gates, strap"),
         ("bpp", "bpn", "booster_p outputs, strap to ngp/ngn"), ("ngp", "ngn", "NMOS cascode gates, strap"),
         ("xcore_rp", "xcore_rn", "folding sources' degeneration"),
         ("xcore_dbp", "xcore_dbn", "fixed bottom sources' degeneration"),
         ("xcore_dkp", "xcore_dkn", "CMFB bottom sources' degeneration")]
LIMIT = 2.0
SCALE = {"": 1, "f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9, "u": 1e-6}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpanu]?)F?$", re.IGNORECASE)


def value(text):
    found = NUMBER.match(text)
    if not found:
        raise ValueError(f"not a capacitance: {text}")
    return float(found.group(1)) * SCALE[found.group(2).lower()]


def totals(netlist):
    """Each net's wiring capacitance in F: every capacitor counts in full for both of its nets."""
    total = defaultdict(float)
    count = 0
    for number, line in enumerate(pathlib.Path(netlist).read_text().splitlines(), 1):
        if not line[:1] in ("C", "c"):
            continue
        fields = line.split()
        if len(fields) < 4:
            raise ValueError(f"{netlist}:{number}: a capacitor needs two nets and a value")
        capacitance = value(fields[3])
        total[fields[1]] += capacitance
        total[fields[2]] += capacitance
        count += 1
    if not count:
        raise ValueError(f"{netlist}: no capacitors")
    return total


def asymmetry(first, second):
    """Difference of the two halves in percent of their mean."""
    return 200 * (first - second) / (first + second)


def table(total):
    """Markdown rows for every pair, and the pair with the largest asymmetry."""
    lines = ["| pair | p side (fF) | n side (fF) | asymmetry | within the limit |", "|---|---|---|---|---|"]
    worst = (0.0, None)
    for p, n, what in PAIRS:
        missing = [net for net in (p, n) if net not in total]
        if missing:
            raise ValueError(f"no capacitance on {', '.join(missing)}")
        share = asymmetry(total[p], total[n])
        if abs(share) > abs(worst[0]):
            worst = (share, f"{p} / {n}")
        sizes = f"{total[p] * 1e15:.2f} | {total[n] * 1e15:.2f}"
        lines.append(f"| {p} / {n} ({what}) | {sizes} | {share:+.2f} % | {'yes' if abs(share) <= LIMIT else 'no'} |")
    return lines, worst


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", nargs="?", default="build/extracted/ota.spice")
    parser.add_argument("--commit", default="", help="the commit that the netlist was extracted from")
    args = parser.parse_args(argv)
    try:
        lines, worst = table(totals(args.netlist))
    except (OSError, ValueError) as error:
        print(f"parasitics: {error}", file=sys.stderr)
        return 1
    source = f" on commit {args.commit}" if args.commit else ""
    print(f"""# Wiring capacitance of the OTA's differential pairs

Written by scripts/parasitics.py (`make parasitics`) from the netlist that `signoff extract signoff/ota.toml
ota` wrote{source}: Magic's extraction of the drawn OTA, capacitance only. A net's figure is the sum of
every capacitor on it, the one between the two halves of a pair included, so it is the load that the net
sees with all other nets held still. The asymmetry is the difference of the two halves in percent of
their mean, and every pair must match within {LIMIT:g} %.
""")
    print("\n".join(lines))
    misses = [line.split(" (")[0].lstrip("| ") for line in lines[2:] if line.endswith("| no |")]
    print(f"\nThe largest asymmetry is {worst[0]:+.2f} % ({worst[1]}).", end=" ")
    print(f"Over the limit: {', '.join(misses)}." if misses else "Every pair is within the limit.")
    return 0 if not misses else 1


if __name__ == "__main__":
    sys.exit(main())
