"""Merge the parallel fingers of an extracted cell into one device each.

Magic writes each finger of a drawn transistor as its own device. Fingers that share their drain,
gate, source and bulk nets, model, length and finger width are written as one finger with m set to
their count, and with their mean areas and perimeters. The kit's models are binned by the
instance's whole width, so nf with the summed width would pick another bin for fingers under 7 um
(10 % more current for 5 um fingers at L 0.5); m keeps the finger's own bin. The kit's mismatch
scales with 1/sqrt(l*w*mult), so mult is set to the count as well, and one merged device draws the
spread of its fingers together. Every capacitor, MIM and resistor line is copied as it is, so the
wiring capacitance stays whole. Fewer devices make the stage's transients faster; the output is
what signoff/mdac.toml simulates (cell.extracted), and the sign-off matches it with the schematic.

    python3 scripts/merge_fingers.py build/extracted/ota.spice build/extracted/ota_merged.spice
"""
import argparse
import re
import sys

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
NUMBER = re.compile(r"^([-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
# what the merge reads (nf, m and mult only at 1); a finger with any other parameter is refused,
# because its value would not reach the merged line
CARRIED = {"w", "l", "m", "mult", "nf", "ad", "as", "pd", "ps"}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(ValueError):
    pass


def number(text, where):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{where}: '{text}' is not a number")
    suffix = (match.group(4) or "").lower()
    return float(match.group(1)) * SCALE.get(suffix, 1.0)


def parse_mos(line, lineno):
    """(name, d, g, s, b, model, params) of a transistor line, or None for any other line."""
    fields = line.split()
    if not fields or fields[0][0] not in "Xx":
        return None
    models = [i for i, f in enumerate(fields) if MOS.match(f)]
    if not models:
        return None
    if models != [5]:
        raise NetlistError(f"line {lineno}: a transistor needs four nets before its model: {line}")
    params = {}
    for item in fields[6:]:
        if "=" not in item:
            raise NetlistError(f"line {lineno}: '{item}' is no parameter")
        key, value = item.split("=", 1)
        if key.lower() not in CARRIED:
            raise NetlistError(f"line {lineno}: {key} would be lost in the merge: {line}")
        params[key.lower()] = number(value, f"line {lineno}")
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"line {lineno}: the transistor has no {key}")
    if params.get("nf", 1) != 1 or params.get("m", 1) != 1 or params.get("mult", 1) != 1:
        raise NetlistError(f"line {lineno}: a finger with nf or m other than 1: {line}")
    return fields[0], fields[1], fields[2], fields[3], fields[4], fields[5], params


def merge(text):
    """The netlist with parallel fingers merged; raises NetlistError on what it can't read."""
    lines = text.splitlines()
    if sum(l.lower().startswith(".subckt") for l in lines) != 1:
        raise NetlistError("the netlist must hold exactly one .subckt")
    if not any(l.lower().startswith(".ends") for l in lines):
        raise NetlistError("no .ends line")
    if any(l.startswith("+") for l in lines):
        raise NetlistError("continuation lines are not read")
    groups = {}
    order = []
    out = []
    for lineno, line in enumerate(lines, 1):
        mos = parse_mos(line, lineno)
        if mos is None:
            if line.lower().startswith(".ends"):
                out.append(None)  # the merged devices go here
            out.append(line)
            continue
        name, d, g, s, b, model, p = mos
        # drain and source are interchangeable: the pair in name order keys the group
        flipped = s < d
        key = (model, min(d, s), g, max(d, s), b, p["l"], p["w"])
        if key not in groups:
            groups[key] = {"n": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0, "first": name}
            order.append(key)
        group = groups[key]
        group["n"] += 1
        for mine, other in (("ad", "as"), ("pd", "ps")):
            a, o = p.get(mine, 0.0), p.get(other, 0.0)
            if flipped:
                a, o = o, a
            group[mine] += a
            group[other] += o
    if not order:
        raise NetlistError("no transistor found")
    merged = []
    for key in order:
        model, d, g, s, b, l, w = key
        group = groups[key]
        n = group["n"]
        merged.append(
            f"{group['first']} {d} {g} {s} {b} {model} w={w:.6g} l={l:.6g} m={n} mult={n} "
            f"ad={group['ad'] / n:.6g} as={group['as'] / n:.6g} pd={group['pd'] / n:.6g} ps={group['ps'] / n:.6g}"
        )
    result = []
    for line in out:
        if line is None:
            result.extend(merged)
        else:
            result.append(line)
    fingers = sum(g["n"] for g in groups.values())
    result.insert(1, f"* fingers merged by scripts/merge_fingers.py: {fingers} fingers into {len(order)} devices")
    return "\n".join(result) + "\n", fingers, len(order)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            text, fingers, devices = merge(handle.read())
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(text)
    print(f"merge_fingers: {fingers} fingers into {devices} devices in {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
