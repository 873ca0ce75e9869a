"""The stage's input-referred noise from the noise bench's two .noise runs, and where it comes from.

Reads the integrated noise of every device that ngspice writes with a summary .noise (wrdata of the
noise2 plot), groups the fingers of one device, and refers everything to the input through the
stage gain. Fingers of an extracted cell are named after the schematic device with the same gate,
drain and source nets.

The kit's MOS models give a conducting switch at Vds = 0 less thermal noise than 4kT times its
conductance. In the amplify phase each conducting switch's share is scaled by 4kTR over the noise
density of a copy of it at the same levels. The sampling phase's passive network (switches and bench
resistors) is replaced by its equipartition floor kT(Cs + Cf + Cp)/Cs^2 a side, and the active devices'
share is added to it.
"""

import argparse
import math
import pathlib
import re
import sys

MOS = re.compile(r"^onoise_total\.m\.(?P<path>.+)\.m[^.]+$")
RESISTOR = re.compile(r"^onoise_total_r\.(?P<path>.+)\.r[a-z0-9]+$")
TOP_RESISTOR = re.compile(r"^onoise_total_(?P<path>r[a-z0-9]+)$")
MOS_MODELS = ("nfet", "pfet")
DENSITY = re.compile(r"^onoise\.m\.(?P<path>.+)\.m[^.]+$")
BOLTZMANN = 1.380649e-23
# Cs1 + Cs2 and Cf in units of the array
SAMPLING_UNITS = 38
FEEDBACK_UNITS = 20
# switches left unscaled must stay below this share of a phase's power
UNSCALED_LIMIT = 0.005


class NoiseError(Exception):
    """A noise summary or netlist that is missing or not what the bench wrote."""


def read_totals(path):
    """The one-row wrdata file of integrated noise: {vector name: value in V rms}."""
    try:
        lines = [line.split() for line in pathlib.Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise NoiseError(f"{path}: {error.strerror}") from error
    if len(lines) != 2:
        raise NoiseError(f"{path}: {len(lines)} lines, expected a header and one row")
    names, fields = lines
    if len(names) != len(fields):
        raise NoiseError(f"{path}: {len(fields)} values under {len(names)} names")
    try:
        values = [float(field) for field in fields]
    except ValueError as error:
        raise NoiseError(f"{path}: {error}") from error
    if not all(math.isfinite(value) and value >= 0 for value in values):
        raise NoiseError(f"{path}: a value is negative or not finite")
    totals = dict(zip((name.lower() for name in names), values))
    if "onoise_total" not in totals:
        raise NoiseError(f"{path}: no onoise_total")
    return totals


def contributions(totals):
    """{device path: (total, flicker)} in V rms, and the total, checked against the devices' sum."""
    devices = {}
    parts = set()
    for name, value in totals.items():
        match = MOS.match(name) or RESISTOR.match(name) or TOP_RESISTOR.match(name)
        if not match:
            continue
        flicker_name = name + (".1overf" if match.re is MOS else "_1overf")
        parts.add(name)
        parts.add(flicker_name)
        flicker = totals.get(flicker_name, 0.0)
        if flicker > value * (1 + 1e-6):
            raise NoiseError(f"{name}: flicker part {flicker:g} above the total {value:g}")
        total_sq, flicker_sq = devices.get(match["path"], (0.0, 0.0))
        devices[match["path"]] = (total_sq + value**2, flicker_sq + flicker**2)

    # every output vector must be a device total or a part of one
    for name in totals:
        if not name.startswith("onoise_total") or name == "onoise_total" or name in parts:
            continue
        if not any(name.startswith(part + ".") or name.startswith(part + "_") for part in parts):
            raise NoiseError(f"no device for the noise vector {name}")

    total = totals["onoise_total"]
    summed = math.sqrt(sum(total_sq for total_sq, _ in devices.values()))
    if not devices or abs(summed - total) > 0.01 * total:
        raise NoiseError(f"the devices add up to {summed:g} V, the total is {total:g} V")
    return {path: (math.sqrt(t), math.sqrt(f)) for path, (t, f) in devices.items()}, total


def _logical_lines(path):
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise NoiseError(f"{path}: {error.strerror}") from error
    lines = []
    for raw in text.lower().splitlines():
        raw = raw.split("$")[0].rstrip()
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw and not raw.startswith("*"):
            lines.append(raw)
    return lines


def read_subcircuits(*paths):
    """{name: (ports, [(instance, nodes, target)])} from SPICE files and those they include."""
    subcircuits, top = {}, []
    pending = [pathlib.Path(path) for path in paths]
    seen = set()
    while pending:
        path = pending.pop(0)
        if path.resolve() in seen:
            continue
        seen.add(path.resolve())
        body = top
        for line in _logical_lines(path):
            words = [word for word in line.split() if "=" not in word]
            if words[0] == ".include":
                # the kit's model files are not searched
                name = words[1].strip("'\"")
                if not name.startswith("/"):
                    pending.append(path.parent / name)
            elif words[0] == ".subckt":
                body = []
                subcircuits[words[1]] = (words[2:], body)
            elif words[0] == ".ends":
                body = top
            elif words[0][0] == "x" and len(words) > 2:
                body.append((words[0], words[1:-1], words[-1]))
    subcircuits[""] = ([], top)
    return subcircuits


def flatten(subcircuits, name, prefix="", nets=None):
    """Leaf MOSFETs and resistors under one subcircuit: {path: (model, gate, {ends})}, nets named as
    extracted; a resistor has no gate."""
    ports, body = subcircuits[name]
    nets = nets or {}
    devices = {}

    def net(node):
        return nets.get(node, node if not prefix else prefix.replace(".", "_") + node)

    for instance, nodes, target in body:
        if target in subcircuits:
            inner_ports = subcircuits[target][0]
            inner = {port: net(node) for port, node in zip(inner_ports, nodes)}
            devices.update(flatten(subcircuits, target, prefix + instance + ".", inner))
        elif any(kind in target for kind in MOS_MODELS) and len(nodes) == 4:
            drain, gate, source, _ = (net(node) for node in nodes)
            devices[prefix + instance] = (target, gate, frozenset((drain, source)))
        elif "__res_" in target and len(nodes) == 3:
            devices[prefix + instance] = (target, None, frozenset(net(node) for node in nodes[:2]))
    return devices


def instance_cell(subcircuits, path):
    """The subcircuit that a dotted instance path (xdut.xota) resolves to, or None."""
    cell = ""
    for instance in path.split("."):
        found = [target for name, _, target in subcircuits[cell][1] if name == instance and target in subcircuits]
        if not found:
            return None
        cell = found[0]
    return cell


def name_devices(devices, netlist, schematic):
    """Gather the fingers of extracted devices under their schematic names."""
    named, cells = {}, {}

    def leaves(subcircuits, cell):
        key = (id(subcircuits), cell)
        if key not in cells:
            cells[key] = flatten(subcircuits, cell)
        return cells[key]

    for path, (total, flicker) in devices.items():
        parent, _, leaf = path.rpartition(".")
        label = path
        cell = instance_cell(netlist, parent) if netlist and parent else None
        if cell and re.fullmatch(r"x\d+", leaf) and cell in schematic:
            drawn = leaves(netlist, cell).get(leaf)
            if drawn is None:
                raise NoiseError(f"{path}: no such device in the extracted {cell}")
            owners = [name for name, key in leaves(schematic, cell).items() if key == drawn]
            model, gate, ends = drawn
            where = f"gate {gate} at" if gate else "between"
            label = (f"{parent}.{'/'.join(owners)}" if owners else
                     f"{parent}.unmatched {model.split('__')[-1]} {where} {' '.join(sorted(ends))}")
        total_sq, flicker_sq, fingers = named.get(label, (0.0, 0.0, 0))
        named[label] = (total_sq + total**2, flicker_sq + flicker**2, fingers + 1)
    return {label: (math.sqrt(t), math.sqrt(f), n) for label, (t, f, n) in named.items()}


def switch_key(label):
    """The key of a switch half (the switch instance and the half, xscm_xmn), or None for other devices.
    Transmission gates name their halves xmn and xmp, the CMFB its switches xm1n to xm8p."""
    parts = label.split(".")
    if len(parts) >= 2 and parts[-1] in ("xmn", "xmp"):
        instance = parts[-3] if parts[-2] == "xtg" and len(parts) >= 3 else parts[-2]
        return f"{instance}_{parts[-1]}"
    if len(parts) >= 2 and parts[-2] == "xcmfb" and re.fullmatch(r"xm\d[np]", parts[-1]):
        return f"xcmfb_{parts[-1]}"
    return None


def is_passive(label):
    """Switches and the bench's own resistors, which take no supply current."""
    return switch_key(label) is not None or re.fullmatch(r"r[a-z0-9_]+", label) is not None


def read_row(path):
    """A one-row wrdata file as {name: value}, without the plot's scale that wrdata writes first."""
    totals = {}
    try:
        lines = [line.split() for line in pathlib.Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise NoiseError(f"{path}: {error.strerror}") from error
    if len(lines) != 2 or len(lines[0]) != len(lines[1]) or len(lines[0]) < 2:
        raise NoiseError(f"{path}: expected a header and one row of as many values")
    for name, field in zip(lines[0][1:], lines[1][1:]):
        try:
            totals[name.lower()] = float(field)
        except ValueError as error:
            raise NoiseError(f"{path}: {error}") from error
    if not all(math.isfinite(value) for value in totals.values()):
        raise NoiseError(f"{path}: a value is not finite")
    return totals


def read_network(path):
    """Temperature in C, unit capacitance and top-plate parasitic a side in F."""
    row = read_row(path)
    try:
        temperature = row["temperature_c"]
        unit = row["unit_capacitance_ff"] * 1e-15
        parasitic = row["top_parasitic_capacitance_ff"] * 1e-15
    except KeyError as error:
        raise NoiseError(f"{path}: no {error.args[0]}") from error
    if not -60 <= temperature <= 200 or unit <= 0 or parasitic < 0:
        raise NoiseError(f"{path}: temperature {temperature} C, unit {unit:g} F, parasitic {parasitic:g} F")
    return temperature, unit, parasitic


def copy_ratios(resistance_path, density_path, temperature):
    """Noise density of each switch copy over 4kTR: {key: ratio}, 1 for a switch as noisy as a resistor.

    A copy xrep_KEY is one switch alone on its node, so all its devices' density reaches that node and
    R is the node's resistance to the 1 A test current."""
    resistances = read_row(resistance_path)
    densities = read_row(density_path)
    four_kt = 4 * BOLTZMANN * (temperature + 273.15)
    node_density = {}
    for name, value in densities.items():
        match = DENSITY.match(name)
        if not match or not match["path"].startswith("xrep_"):
            continue
        key = match["path"].split(".")[0][len("xrep_"):]
        node_density[key] = node_density.get(key, 0.0) + value**2
    ratios = {}
    for name, resistance in resistances.items():
        if not name.startswith("r_"):
            raise NoiseError(f"{resistance_path}: {name} is no copy's resistance")
        key = name[2:]
        if key not in node_density:
            raise NoiseError(f"{density_path}: no noise for the copy {key}")
        if resistance <= 0:
            raise NoiseError(f"{resistance_path}: copy {key} has {resistance:g} ohm")
        ratios[key] = node_density[key] / (four_kt * resistance)
    if not ratios:
        raise NoiseError(f"{resistance_path}: no copies")
    return ratios


def scaled(named, ratios):
    """Each device's (total, flicker, fingers) with conducting switches scaled to 4kTR, the keys that
    were scaled, and the share of the power left on switches without a copy."""
    result, used = {}, set()
    unscaled = 0.0
    for label, (total, flicker, fingers) in named.items():
        key = switch_key(label)
        if key in ratios:
            total = math.sqrt(flicker**2 + (total**2 - flicker**2) / ratios[key])
            used.add(key)
        elif key is not None:
            unscaled += total**2
        result[label] = (total, flicker, fingers)
    power = sum(total**2 for total, _, _ in result.values())
    return result, used, unscaled / power if power else 0.0


def sampling_floor(temperature, unit, parasitic):
    """kT(Cs + Cf + Cp)/Cs^2 for the two sides together, in V rms at the input."""
    sampling, feedback = SAMPLING_UNITS * unit, FEEDBACK_UNITS * unit
    return math.sqrt(2 * BOLTZMANN * (temperature + 273.15) * (sampling + feedback + parasitic)) / sampling


def check_floor(figure, floor):
    """A sampled noise below its passive network's equipartition floor is a measurement fault."""
    if not figure >= floor * (1 - 1e-9):
        raise NoiseError(f"sampling noise {figure * 1e6:.2f} uV lies below its floor {floor * 1e6:.2f} uV")
    return figure


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("summary", help="wrdata of the amplify phase's noise2 plot")
    parser.add_argument("--netlist", action="append", default=[], help="the decks and cells simulated")
    parser.add_argument("--schematic", action="append", default=[], help="schematics of the extracted cells")
    parser.add_argument("--gain", type=float, required=True, help="stage gain to the input")
    parser.add_argument("--top", type=int, default=5)
    parser.add_argument("--sampling", help="wrdata of the sampling phase's noise2 plot")
    parser.add_argument("--network", help="the bench's temperature, unit and top-plate parasitic")
    parser.add_argument("--copies", nargs=2, metavar=("RESISTANCE", "DENSITY"),
                        help="the switch copies' resistance and noise density at 1 Hz")
    args = parser.parse_args(argv)
    if args.sampling and not (args.network and args.copies):
        parser.error("--sampling needs --network and --copies")
    try:
        devices, total = contributions(read_totals(args.summary))
        netlist = read_subcircuits(*args.netlist) if args.netlist else None
        schematic = read_subcircuits(*args.schematic) if args.schematic else {}
        named = name_devices(devices, netlist, schematic)
        if args.sampling:
            temperature, unit, parasitic = read_network(args.network)
            ratios = copy_ratios(*args.copies, temperature)
            model_total = total
            named, used, unscaled = scaled(named, ratios)
            total = math.sqrt(sum(t**2 for t, _, _ in named.values()))
            if unscaled > UNSCALED_LIMIT:
                raise NoiseError(f"switches without a copy carry {100 * unscaled:.2f} % of the amplify phase")
            missing = set(ratios) - used
            if missing:
                raise NoiseError(f"no switch of the stage for the copies {', '.join(sorted(missing))}")
            sampled, _ = contributions(read_totals(args.sampling))
            sampled = name_devices(sampled, netlist, schematic)
            passive = math.sqrt(sum(t**2 for label, (t, _, _) in sampled.items() if is_passive(label)))
            active = math.sqrt(sum(t**2 for label, (t, _, _) in sampled.items() if not is_passive(label)))
            floor = sampling_floor(temperature, unit, parasitic)
            sampling = check_floor(math.hypot(max(floor, passive / args.gain), active / args.gain), floor)
    except NoiseError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1

    if args.sampling:
        amplify = total / args.gain
        print(f"input_uv_rms = {math.hypot(amplify, sampling) * 1e6:.2f}")
        print(f"amplify_input_uv = {amplify * 1e6:.2f}")
        print(f"amplify_model_input_uv = {model_total / args.gain * 1e6:.2f}")
        print(f"sampling_input_uv = {sampling * 1e6:.2f}")
        print(f"sampling_floor_input_uv = {floor * 1e6:.2f}")
        print(f"sampling_passive_model_input_uv = {passive / args.gain * 1e6:.2f}")
        print(f"sampling_active_input_uv = {active / args.gain * 1e6:.2f}")
        print("switch copies, noise density over 4kTR: "
              + ", ".join(f"{key} {ratio:.3f}" for key, ratio in sorted(ratios.items())))
        print(f"switches without a copy: {100 * unscaled:.3f} % of the amplify phase's power")

    flicker = math.sqrt(sum(f**2 for _, f, _ in named.values()))
    thermal = math.sqrt(max(total**2 - flicker**2, 0.0))
    print(f"amplify_thermal_input_uv = {thermal / args.gain * 1e6:.2f}")
    print(f"amplify_flicker_input_uv = {flicker / args.gain * 1e6:.2f}")
    print(f"largest devices of the amplify phase, referred to the input ({total / args.gain * 1e6:.1f} uV in all)")
    ranked = sorted(named.items(), key=lambda item: -item[1][0])[:args.top]
    for rank, (label, (device_total, device_flicker, fingers)) in enumerate(ranked, start=1):
        print(f"  {rank}. {label}: {device_total / args.gain * 1e6:.2f} uV, {100 * device_total**2 / total**2:.1f} % "
              f"of the power, flicker {device_flicker / args.gain * 1e6:.2f} uV, {fingers} netlist device(s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
