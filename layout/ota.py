# Layout of the gain-boosted OTA (cells/ota.spice), written to build/gds/ota.gds
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).parent))
from devices import Canvas, Capacitors, Island, Row, snap, via2, via3  # noqa: E402

# device sizes: total W and L in um, and fingers. The fingers follow the schematic's nf, because the
# models are binned by finger width and a sense pair drawn in narrower fingers than its reference
# moves a booster's common-mode level by more than 100 mV. Only the booster input pairs are split
# (W 5 into two fingers), so that they can be drawn ABBA.
SIZES = {
    # ota_core
    "xcore.XM1": (80, 0.25, 8), "xcore.XM2": (80, 0.25, 8), "xcore.XMT": (120, 1, 24),
    "xcore.XMFP": (300, 0.5, 20), "xcore.XMFN": (300, 0.5, 20),
    "xcore.XMCP": (70, 0.15, 10), "xcore.XMCN": (70, 0.15, 10),
    "xcore.XMNP": (70, 0.25, 10), "xcore.XMNN": (70, 0.25, 10),
    "xcore.XMBP": (40, 0.5, 4), "xcore.XMBN": (40, 0.5, 4), "xcore.XMKP": (30, 0.5, 4), "xcore.XMKN": (30, 0.5, 4),
    # booster_n
    "xbn.XMIA": (5, 0.25, 2), "xbn.XMIB": (5, 0.25, 2), "xbn.XMT": (5, 1, 1),
    "xbn.XMSA": (4, 0.5, 1), "xbn.XMSB": (4, 0.5, 1), "xbn.XMSR": (8, 0.5, 1), "xbn.XMST": (10, 1, 1),
    "xbn.XMPA": (20, 1, 2), "xbn.XMPB": (20, 1, 2), "xbn.XMCA": (10, 0.25, 1), "xbn.XMCB": (10, 0.25, 1),
    "xbn.XMKA": (5, 1, 1), "xbn.XMKB": (5, 1, 1),
    # booster_p
    "xbp.XMIA": (5, 0.15, 2), "xbp.XMIB": (5, 0.15, 2), "xbp.XMT": (10, 1, 1),
    "xbp.XMSA": (4, 0.25, 1), "xbp.XMSB": (4, 0.25, 1), "xbp.XMSR": (8, 0.25, 1), "xbp.XMST": (20, 1, 2),
    "xbp.XMKA": (10, 1, 1), "xbp.XMKB": (10, 1, 1), "xbp.XMCA": (5, 0.5, 1), "xbp.XMCB": (5, 0.5, 1),
    "xbp.XMLA": (10, 1, 1), "xbp.XMLB": (10, 1, 1),
    # cmfb switches
    **{f"xcmfb.XM{n}N": (2, 0.15, 1) for n in range(1, 9)}, **{f"xcmfb.XM{n}P": (4, 0.15, 1) for n in range(1, 9)},
}

# MIM capacitors: side in um, top plate net, bottom plate net
CAPACITORS = {
    "xbn.XCCA": (7.75, "bnp", "vss"), "xbn.XCCB": (7.75, "bnn", "vss"),
    "xcmfb.XCCP1": (4.85, "ctl", "sensep"), "xcmfb.XCCP2": (4.85, "ctl", "sensep"),
    "xcmfb.XCCN1": (4.85, "ctl", "sensen"), "xcmfb.XCCN2": (4.85, "ctl", "sensen"),
    "xcmfb.XCSP": (3.4, "xcmfb.tcp", "xcmfb.bcp"), "xcmfb.XCSN": (3.4, "xcmfb.tcn", "xcmfb.bcn"),
}

PORTS = ("vdd vss inp inn outp outn sensep sensen vcmo c1 c1b c2 c2b nbias pbias pfold nbot pcas ncas "
         "vrp vrn bnp bnn pgp pgn bpp bpn ngp ngn").split()
# inner nets that the benches probe, labelled as well
PROBED = ["fp", "fn", "sp", "sn", "ctl"]

# fingers placed so far, checked against the table once every block is listed
drawn = {name: 0 for name in SIZES}


def finger(device):
    width, length, fingers = SIZES[device]
    w = round(width * 1000 / fingers)
    assert w % 5 == 0 and abs(w * fingers - width * 1000) <= 10 * width, f"{device}: {fingers} fingers of {w} nm"
    return round(length * 1000), w


def pairs(pattern, source, **devices):
    """An island of finger pairs that share a drain, on a common source: one letter a pair."""
    nets, gates, sizes = [source], [], set()
    for letter in pattern:
        device, drain, gate = devices[letter]
        drawn[device] += 2
        sizes.add(finger(device))
        nets += [drain, source]
        gates += [gate, gate]
    assert len(sizes) == 1, f"{pattern}: one L and W a diffusion"
    return Island(nets, gates, *sizes.pop())


def chain(*items):
    """An island of single fingers in series: net, (device, gate), net, ..."""
    nets, gates = list(items[::2]), []
    sizes = set()
    for device, gate in items[1::2]:
        drawn[device] += 1
        sizes.add(finger(device))
        gates.append(gate)
    assert len(sizes) == 1
    return Island(nets, gates, *sizes.pop())


def capacitors(name, *units):
    return Capacitors(name, [(round(CAPACITORS[unit][0] * 1000), *CAPACITORS[unit][1:]) for unit in units])


def dummy(like):
    return Island(["vss", "vss"], ["vss"], like.l, like.w, dummy=True)


# rows of fingers, each over its own tap
pair = pairs("ABBAABBA", "xcore.tail", A=("xcore.XM1", "fn", "inp"), B=("xcore.XM2", "fp", "inn"))
BLOCKS = {
    "fold": Row("fold", "p", "vdd", [pairs("ABBA" * 5, "vdd", A=("xcore.XMFP", "fp", "pfold"), B=("xcore.XMFN", "fn", "pfold"))]),
    "booster_sources": Row("booster_sources", "p", "vdd", [
        chain("bpp", ("xbp.XMLA", "pbias"), "vdd", ("xbn.XMPA", "pbias"), "xbn.fa", ("xbn.XMPA", "pbias"), "vdd",
              ("xbn.XMPB", "pbias"), "xbn.fb", ("xbn.XMPB", "pbias"), "vdd", ("xbp.XMLB", "pbias"), "bpn"),
        chain("xbp.tail", ("xbp.XMT", "pbias"), "vdd", ("xbp.XMST", "pbias"), "xbp.ctail", ("xbp.XMST", "pbias"), "vdd"),
        chain("xbn.fa", ("xbn.XMCA", "pcas"), "bnp"),
        chain("bnn", ("xbn.XMCB", "pcas"), "xbn.fb")]),
    "switches_p": Row("switches_p", "p", "vdd", [
        chain("xcmfb.tcp", ("xcmfb.XM1P", "c1b"), "nbot", ("xcmfb.XM3P", "c1b"), "xcmfb.tcn"),
        chain("xcmfb.bcp", ("xcmfb.XM2P", "c1b"), "vcmo", ("xcmfb.XM4P", "c1b"), "xcmfb.bcn"),
        chain("xcmfb.tcp", ("xcmfb.XM5P", "c2b"), "ctl", ("xcmfb.XM7P", "c2b"), "xcmfb.tcn"),
        chain("xcmfb.bcp", ("xcmfb.XM6P", "c2b"), "sensep"),
        chain("xcmfb.bcn", ("xcmfb.XM8P", "c2b"), "sensen")]),
    # PMOS cascodes, each in its own n-well tied to its source
    "cascode_p": Row("cascode_p", "p", "fp", [pairs("AAAAA", "fp", A=("xcore.XMCP", "outp", "pgp"))]),
    "cascode_n": Row("cascode_n", "p", "fn", [pairs("AAAAA", "fn", A=("xcore.XMCN", "outn", "pgn"))]),
    # booster_p input and sense pairs, in n-wells on their tails
    "bp_input": Row("bp_input", "p", "xbp.tail", [
        chain("xbp.fa", ("xbp.XMIA", "sp"), "xbp.tail", ("xbp.XMIB", "sn"), "xbp.fb", ("xbp.XMIB", "sn"), "xbp.tail",
              ("xbp.XMIA", "sp"), "xbp.fa")]),
    "bp_sense": Row("bp_sense", "p", "xbp.ctail", [chain("xbp.fa", ("xbp.XMSA", "sp"), "xbp.ctail", ("xbp.XMSB", "sn"), "xbp.fb")]),
    "bp_reference": Row("bp_reference", "p", "xbp.ctail", [chain("xbp.ctail", ("xbp.XMSR", "vrn"), "vss")]),
    "input": Row("input", "n", "vss", [dummy(pair), pair, dummy(pair)]),
    "cascode_nmos": Row("cascode_nmos", "n", "vss", [pairs("AAAAA", "sp", A=("xcore.XMNP", "outp", "ngp")),
                                                     pairs("AAAAA", "sn", A=("xcore.XMNN", "outn", "ngn"))]),
    "bottom": Row("bottom", "n", "vss", [
        pairs("PNNP", "vss", P=("xcore.XMBP", "sp", "nbot"), N=("xcore.XMBN", "sn", "nbot")),
        pairs("PNNP", "vss", P=("xcore.XMKP", "sp", "ctl"), N=("xcore.XMKN", "sn", "ctl"))]),
    "bp_cascode": Row("bp_cascode", "n", "vss", [chain("bpp", ("xbp.XMCA", "ncas"), "xbp.fa"),
                                                 chain("xbp.fb", ("xbp.XMCB", "ncas"), "bpn")]),
    "bn_input": Row("bn_input", "n", "vss", [
        chain("xbn.fa", ("xbn.XMIA", "fp"), "xbn.tail", ("xbn.XMIB", "fn"), "xbn.fb", ("xbn.XMIB", "fn"), "xbn.tail",
              ("xbn.XMIA", "fp"), "xbn.fa"),
        chain("xbn.fa", ("xbn.XMSA", "fp"), "xbn.ctail", ("xbn.XMSB", "fn"), "xbn.fb")]),
    "bn_reference": Row("bn_reference", "n", "vss", [chain("vdd", ("xbn.XMSR", "vrp"), "xbn.ctail")]),
    "tail": Row("tail", "n", "vss", [
        pairs("T" * 12, "vss", T=("xcore.XMT", "xcore.tail", "nbias")),
        chain("bnp", ("xbn.XMKA", "nbias"), "vss", ("xbn.XMKB", "nbias"), "bnn"),
        chain("xbn.tail", ("xbn.XMT", "nbias"), "vss")]),
    "booster_sinks": Row("booster_sinks", "n", "vss", [
        chain("xbp.fa", ("xbp.XMKA", "nbias"), "vss", ("xbp.XMKB", "nbias"), "xbp.fb"),
        chain("xbn.ctail", ("xbn.XMST", "nbias"), "vss")]),
    "switches_n": Row("switches_n", "n", "vss", [
        chain("xcmfb.tcp", ("xcmfb.XM1N", "c1"), "nbot", ("xcmfb.XM3N", "c1"), "xcmfb.tcn"),
        chain("xcmfb.bcp", ("xcmfb.XM2N", "c1"), "vcmo", ("xcmfb.XM4N", "c1"), "xcmfb.bcn"),
        chain("xcmfb.tcp", ("xcmfb.XM5N", "c2"), "ctl", ("xcmfb.XM7N", "c2"), "xcmfb.tcn"),
        chain("xcmfb.bcp", ("xcmfb.XM6N", "c2"), "sensep"),
        chain("xcmfb.bcn", ("xcmfb.XM8N", "c2"), "sensen")]),
    "boost_caps": capacitors("boost_caps", "xbn.XCCA", "xbn.XCCB"),
    "cm_caps": capacitors("cm_caps", "xcmfb.XCCP1", "xcmfb.XCCP2", "xcmfb.XCCN1", "xcmfb.XCCN2"),
    "switched_caps": capacitors("switched_caps", "xcmfb.XCSP", "xcmfb.XCSN"),
}
assert all(drawn[name] == SIZES[name][2] for name in SIZES), {name: count for name, count in drawn.items() if count != SIZES[name][2]}

# floorplan: columns left to right, each a list of rows from the bottom up. Blocks joined by + share an
# n-well, and a block marked ~ is mirrored, with its pins below.
FLOORPLAN = [
    ["tail", "input bottom", "cascode_p cascode_n cascode_nmos", "fold"],
    ["boost_caps", "booster_sinks", "bn_input bn_reference bp_cascode", "bp_input bp_sense+bp_reference", "booster_sources"],
    ["cm_caps", "switches_n", "switches_p", "~switched_caps"],
]
GAP = 1500

# wiring: metal3 up and down from each pin, metal4 along
WIRE = 400
WIRE_PITCH = 700
TRUNK_PITCH = 800
CLEAR = 1400        # metal3 from a MIM plate


def build():
    layout = db.Layout()
    layout.dbu = 0.001
    top = Canvas(layout, "ota")
    pins = []

    # placement, with the room left in a row shared out between its groups
    blocks = {name: BLOCKS[name].draw(layout) for name in BLOCKS}
    plates, covers = [], []

    def footprint(name):
        box = blocks[name.lstrip("~")].box
        return box.transformed(db.Trans.M0) if name.startswith("~") else box

    def length(group):
        return sum(footprint(name).width() for name in group.split("+")) + GAP * group.count("+")

    x = 0
    for column in FLOORPLAN:
        width = max(sum(map(length, row.split())) + GAP * (len(row.split()) - 1) for row in column)
        y = 0
        for row in column:
            groups = row.split()
            share = snap((width - sum(map(length, groups)) - GAP * (len(groups) - 1)) / (len(groups) + 1))
            row_x, height = x + share, 0
            for group in groups:
                boxes = []
                for name in group.split("+"):
                    block, box = blocks[name.lstrip("~")], footprint(name)
                    placed = db.Trans(row_x - box.left, y - box.bottom) * (db.Trans.M0 if name.startswith("~") else db.Trans())
                    top.cell.insert(db.CellInstArray(block.cell.cell_index(), placed))
                    for pin in block.pins:
                        edge = placed * db.Box(pin.x0, pin.y0, pin.x1, pin.y1)
                        pins.append(type(pin)(pin.net, edge.left, edge.right, edge.bottom, edge.top))
                    if block.well:
                        boxes.append(placed * db.Box(*block.well))
                    if block.plates:
                        plates.append(placed * db.Box(*block.plates))
                        covers.append(placed * block.box)
                    row_x += box.width() + GAP
                    height = max(height, box.height())
                row_x += share
                if boxes:
                    well = boxes[0]
                    for box in boxes[1:]:
                        well += box
                    top.box("nwell", well.left, well.bottom, well.right, well.top)
            y += height + GAP
        x += width + GAP

    # one trunk a net, on the free level nearest the middle of its pins
    nets = {}
    for pin in pins:
        nets.setdefault(pin.net, []).append(pin)
    trunks = {}
    levels = {}
    for net in sorted(nets, key=lambda net: -len(nets[net])):
        low = min(pin.x0 for pin in nets[net]) + WIRE // 2
        high = max(pin.x1 for pin in nets[net]) - WIRE // 2
        middle = sum((pin.y0 + pin.y1) / 2 for pin in nets[net]) / len(nets[net])
        level = round(middle / TRUNK_PITCH)
        for step in sorted(range(-80, 80), key=abs):
            taken = levels.get(level + step, []) + [(box.left, box.right) for box in covers
                                                   if box.bottom - 700 < (level + step) * TRUNK_PITCH < box.top + 700]
            if all(high + WIRE + 300 <= a or b + WIRE + 300 <= low for a, b in taken):
                level += step
                break
        levels.setdefault(level, []).append((low, high))
        trunks[net] = [level * TRUNK_PITCH, high, low]

    # one straight wire from each pin to its trunk. Where no place is free, a wire takes the place that
    # displaces the fewest others, and those look again; a wire moved often is moved less willingly.
    spans = []
    for pin in pins:
        trunk = trunks[pin.net][0]
        spans.append((min(pin.y0, trunk - WIRE // 2), max(pin.y1, trunk + WIRE // 2, pin.y0 + 800)))
    placed, moves = {}, [0] * len(pins)
    waiting = sorted(range(len(pins)), key=lambda n: (pins[n].x1, pins[n].x0))

    def clashes(n, x):
        y0, y1 = spans[n]
        if any(box.left - CLEAR - WIRE // 2 < x < box.right + CLEAR + WIRE // 2 and box.bottom - CLEAR < y1 and y0 < box.top + CLEAR
               for box in plates):
            return [None]
        return [m for m, other in placed.items() if abs(x - other) < WIRE_PITCH and y1 + 300 > spans[m][0] and spans[m][1] + 300 > y0
                and not (x == other and pins[m].net == pins[n].net)]

    for _ in range(50 * len(pins)):
        if not waiting:
            break
        n = waiting.pop(0)
        choices = range(pins[n].x0 + 300, pins[n].x1 - 300 + 1, 50)
        x = min(choices, key=lambda x: (sum(1000 if m is None else 1 + moves[m] for m in clashes(n, x)), x))
        found = clashes(n, x)
        if None in found:
            raise RuntimeError(f"the wire from {pins[n].net} at ({pins[n].x0}, {pins[n].y0}) would pass a capacitor")
        for m in found:
            del placed[m]
            moves[m] += 1
            waiting.append(m)
        placed[n] = x
    if waiting:
        raise RuntimeError(f"no room for the wires from {', '.join(sorted({pins[n].net for n in waiting}))}")

    for n, x in placed.items():
        pin, (y0, y1) = pins[n], spans[n]
        trunk = trunks[pin.net]
        trunk[1], trunk[2] = min(trunk[1], x), max(trunk[2], x)
        via2(top, x, (pin.y0 + pin.y1) // 2)
        via3(top, x, trunk[0])
        top.box("met3", x - WIRE // 2, y0, x + WIRE // 2, y1)

    for net, (trunk, low, high) in trunks.items():
        high = max(high, low + 600)
        top.box("met4", low - WIRE // 2, trunk - WIRE // 2, high + WIRE // 2, trunk + WIRE // 2)
        if net in PORTS or net in PROBED:
            top.label("met4", net, low, trunk)
    missing = set(PORTS) - set(trunks)
    assert not missing, f"ports with no wire: {missing}"
    return layout


if __name__ == "__main__":
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/ota.gds")
    target.parent.mkdir(parents=True, exist_ok=True)
    build().write(str(target))
