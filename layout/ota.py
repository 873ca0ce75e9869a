# Layout of the gain-boosted OTA (cells/ota.spice), written to build/gds/ota.gds
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).parent))
from devices import RING, RING_GAP, Canvas, Island, Row, capacitor, ring, snap  # noqa: E402

# device sizes in the schematic's order: total W and L in um, and fingers. The fingers follow the
# schematic's nf, because the models are binned by finger width.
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

# the p side of each differential pair is drawn left of the axis, the n side is its mirror image
PAIRS = [("inp", "inn"), ("fp", "fn"), ("sp", "sn"), ("outp", "outn"), ("pgp", "pgn"), ("ngp", "ngn"),
         ("bnp", "bnn"), ("bpp", "bpn"), ("sensep", "sensen"), ("xbn.fa", "xbn.fb"), ("xbp.fa", "xbp.fb"),
         ("xcmfb.tcp", "xcmfb.tcn"), ("xcmfb.bcp", "xcmfb.bcn")]
SWAP = {**dict(PAIRS), **{n: p for p, n in PAIRS}}
LEFT = {p for p, _ in PAIRS}

# nets that carry 100 uA or more get 2 um tracks and columns, with via arrays where they change level
HEAVY = {net: 2000 for net in ["vdd", "vss", "xcore.tail", "fp", "fn", "sp", "sn", "outp", "outn"]}

# fingers placed so far, checked against the table once every row is listed
drawn = {name: 0 for name in SIZES}


def finger(device):
    width, length, fingers = SIZES[device]
    w = round(width * 1000 / fingers)
    assert w % 5 == 0 and abs(w * fingers - width * 1000) <= 10 * width, f"{device}: {fingers} fingers of {w} nm"
    return round(length * 1000), w


def interleave(count):
    """A and B, count of each, so that the right half is the left half mirrored with A and B swapped.
    With ABBA repeated on the left, both centroids sit on the axis when count is a multiple of 4."""
    left = ("ABBA" * count)[:count]
    return left + left[::-1].translate(str.maketrans("AB", "BA"))


def pair(source, a, b, body=None):
    """Two devices on a common source, in finger pairs that share a drain, interleaved, with a dummy at
    each end. a and b are (device, drain, gate)."""
    assert SIZES[a[0]][2] == SIZES[b[0]][2] and SIZES[a[0]][2] % 2 == 0, f"{a[0]}, {b[0]}: an even, equal nf"
    assert finger(a[0]) == finger(b[0])
    nets, gates = [source, source], [source]
    for letter in interleave(SIZES[a[0]][2] // 2):
        device, drain, gate = a if letter == "A" else b
        drawn[device] += 2
        nets += [drain, source]
        gates += [gate, gate]
    return Island(nets + [source], gates + [source], *finger(a[0]), body=body)


def fingers(source, device, drain, gate, body=None, dummies=True):
    """One device in finger pairs that share a drain, with a dummy at each end unless it is no pair's half."""
    count = SIZES[device][2]
    assert count % 2 == 0, f"{device}: an even nf"
    drawn[device] += count
    nets, gates = [source] + [drain, source] * (count // 2), [gate] * count
    if dummies:
        nets, gates = [source] + nets + [source], [source] + gates + [source]
    return Island(nets, gates, *finger(device), body=body)


def chain(*items, body=None):
    """Single fingers in series: net, (device, gate), net, ..."""
    nets, gates, sizes = list(items[::2]), [], set()
    for device, gate in items[1::2]:
        drawn[device] += 1
        sizes.add(finger(device))
        gates.append(gate)
    assert len(sizes) == 1, f"{items}: one L and W a diffusion"
    return Island(nets, gates, *sizes.pop(), body=body)


def dummied(island):
    """The same diffusion with a dummy at each end, on the net of that end."""
    first, last = island.nets[0], island.nets[-1]
    return Island([first] + island.nets + [last], [first] + island.gates + [last], island.l, island.w, island.body)


def row(name, kind, body, islands, up, **options):
    return Row(name, kind, body, islands, set(up), SWAP, **options)


core = dict(widths=HEAVY)
ROWS = {
    "tail": row("tail", "n", "vss", [fingers("vss", "xcore.XMT", "xcore.tail", "nbias", dummies=False)], ["nbias"],
                order=["vss", "xcore.tail"], **core),
    "input": row("input", "n", "vss", [pair("xcore.tail", ("xcore.XM1", "fn", "inp"), ("xcore.XM2", "fp", "inn"))],
                 ["inp"], order=["xcore.tail", "fp", "fn", "xcore.tail"], **core),
    "fold": row("fold", "p", "vdd", [pair("vdd", ("xcore.XMFP", "fp", "pfold"), ("xcore.XMFN", "fn", "pfold"))],
                ["pfold"], order=["vdd", "fp", "fn", "vdd"], **core),
    # PMOS cascodes, each in its own n-well tied to its source
    "cascode_p": row("cascode_p", "p", "vdd", [fingers("fp", "xcore.XMCP", "outp", "pgp", body="fp"),
                                               fingers("fn", "xcore.XMCN", "outn", "pgn", body="fn")],
                     ["pgp"], order=["fp", "outp"], **core),
    "cascode_n": row("cascode_n", "n", "vss", [fingers("sp", "xcore.XMNP", "outp", "ngp"),
                                               fingers("sn", "xcore.XMNN", "outn", "ngn")],
                     ["ngp"], order=["outp", "sp"], **core),
    "bottom": row("bottom", "n", "vss", [pair("vss", ("xcore.XMBP", "sp", "nbot"), ("xcore.XMBN", "sn", "nbot"))],
                  ["nbot"], order=["vss", "sp", "sn", "vss"], **core),
    "bottom_cmfb": row("bottom_cmfb", "n", "vss", [pair("vss", ("xcore.XMKP", "sp", "ctl"), ("xcore.XMKN", "sn", "ctl"))],
                       ["ctl"], order=["vss", "sp", "sn", "vss"], **core),
    # booster_n
    "bn_sinks": row("bn_sinks", "n", "vss", [
        chain("vdd", ("xbn.XMSR", "vrp"), "xbn.ctail"), chain("xbn.tail", ("xbn.XMT", "nbias"), "vss"),
        chain("bnp", ("xbn.XMKA", "nbias"), "vss", ("xbn.XMKB", "nbias"), "bnn"),
        chain("vss", ("xbn.XMST", "nbias"), "xbn.ctail")], ["nbias"], axis=2),
    "bn_input": row("bn_input", "n", "vss", [
        dummied(chain("xbn.fa", ("xbn.XMSA", "fp"), "xbn.ctail")),
        pair("xbn.tail", ("xbn.XMIA", "xbn.fa", "fp"), ("xbn.XMIB", "xbn.fb", "fn")),
        dummied(chain("xbn.ctail", ("xbn.XMSB", "fn"), "xbn.fb"))], ["fp"]),
    "bn_sources": row("bn_sources", "p", "vdd", [
        chain("bnp", ("xbn.XMCA", "pcas"), "xbn.fa"),
        chain("xbn.fa", ("xbn.XMPA", "pbias"), "vdd", ("xbn.XMPA", "pbias"), "xbn.fa"),
        chain("xbn.fb", ("xbn.XMPB", "pbias"), "vdd", ("xbn.XMPB", "pbias"), "xbn.fb"),
        chain("xbn.fb", ("xbn.XMCB", "pcas"), "bnn")], ["pcas"]),
    # booster_p: the input pair in an n-well on its tail, the sense pair and reference in wells on theirs
    "bp_sinks": row("bp_sinks", "n", "vss", [
        chain("bpp", ("xbp.XMCA", "ncas"), "xbp.fa"),
        chain("xbp.fa", ("xbp.XMKA", "nbias"), "vss", ("xbp.XMKB", "nbias"), "xbp.fb"),
        chain("xbp.fb", ("xbp.XMCB", "ncas"), "bpn")], ["ncas"]),
    "bp_input": row("bp_input", "p", "vdd", [
        dummied(chain("xbp.fa", ("xbp.XMSA", "sp"), "xbp.ctail", body="xbp.ctail")),
        pair("xbp.tail", ("xbp.XMIA", "xbp.fa", "sp"), ("xbp.XMIB", "xbp.fb", "sn"), body="xbp.tail"),
        dummied(chain("xbp.ctail", ("xbp.XMSB", "sn"), "xbp.fb", body="xbp.ctail")),
        chain("xbp.ctail", ("xbp.XMSR", "vrn"), "vss", body="xbp.ctail")], ["sp"], axis=1),
    "bp_sources": row("bp_sources", "p", "vdd", [
        chain("bpp", ("xbp.XMLA", "pbias"), "vdd", ("xbp.XMST", "pbias"), "xbp.ctail"),
        chain("vdd", ("xbp.XMT", "pbias"), "xbp.tail"),
        chain("xbp.ctail", ("xbp.XMST", "pbias"), "vdd", ("xbp.XMLB", "pbias"), "bpn")], ["pbias"]),
    # cmfb switches: precharge on c1, in parallel with Cc on c2
    "cmfb_n": row("cmfb_n", "n", "vss", [
        chain("sensep", ("xcmfb.XM6N", "c2"), "xcmfb.bcp", ("xcmfb.XM2N", "c1"), "vcmo"),
        chain("nbot", ("xcmfb.XM1N", "c1"), "xcmfb.tcp", ("xcmfb.XM5N", "c2"), "ctl"),
        chain("ctl", ("xcmfb.XM7N", "c2"), "xcmfb.tcn", ("xcmfb.XM3N", "c1"), "nbot"),
        chain("vcmo", ("xcmfb.XM4N", "c1"), "xcmfb.bcn", ("xcmfb.XM8N", "c2"), "sensen")], ["c1"]),
    "cmfb_p": row("cmfb_p", "p", "vdd", [
        chain("sensep", ("xcmfb.XM6P", "c2b"), "xcmfb.bcp", ("xcmfb.XM2P", "c1b"), "vcmo"),
        chain("nbot", ("xcmfb.XM1P", "c1b"), "xcmfb.tcp", ("xcmfb.XM5P", "c2b"), "ctl"),
        chain("ctl", ("xcmfb.XM7P", "c2b"), "xcmfb.tcn", ("xcmfb.XM3P", "c1b"), "nbot"),
        chain("vcmo", ("xcmfb.XM4P", "c1b"), "xcmfb.bcn", ("xcmfb.XM8P", "c2b"), "sensen")], ["c1b"]),
}
assert all(drawn[name] == SIZES[name][2] for name in SIZES), \
    {name: count for name, count in drawn.items() if count != SIZES[name][2]}

# blocks from the bottom edge up, each a stack of rows, and the guard ring around it if any
STACK = [
    ("tail", ["tail"], None),
    ("input", ["input"], "p"),
    ("booster_n", ["bn_sinks", "bn_input", "bn_sources"], "p"),
    ("fold", ["fold"], None),
    ("cascode_p", ["cascode_p"], None),
    ("cascode_n", ["cascode_n"], None),
    ("booster_p", ["bp_sinks", "bp_input", "bp_sources"], "p"),
    ("bottom", ["bottom"], None),
    ("bottom_cmfb", ["bottom_cmfb"], None),
    ("cmfb", ["cmfb_n", "cmfb_p"], "p"),
]
ROW_GAP = 1500
BLOCK_GAP = 1500

# vertical metal3 columns, one slot a net from the axis outwards: a p net sits left of the axis and its
# n net at the mirror position, and a net that belongs to neither half gets both places. Nets that share
# a slot follow each other from the bottom up.
SLOTS = [
    ["xcore.tail", "xbn.tail", "outp"],
    ["fp", "sp", "sensep"],
    ["inp", "xbn.fa", "ngp", "nbot"],
    ["vrp", "pgp", "xbp.fa", "ctl"],
    ["pcas", "bpp", "xcmfb.tcp"],
    ["pfold", "xbp.tail", "xcmfb.bcp"],
    ["nbias", "xbp.ctail", "vcmo"],
    ["pbias", "c1"],
    ["xbn.ctail", "ncas"],
    ["bnp", "vrn"],
    ["vdd"], ["vss"],
    ["c2"], ["c1b"], ["c2b"],
    ["cmfb_ground"],
]
AXIS_ROOM = 1600        # the crossover of the input pair's gates keeps the axis
COLUMN = 400
COLUMN_SPACE = 500
PAD = 1600              # strap pins, with room for a via4 pad
EDGE_PINS = {"bottom": ["inp", "vrp", "pcas", "pfold", "nbias", "pbias"],
             "top": ["outp", "sensep", "nbot", "vcmo", "c1", "ncas", "vrn", "c2", "c1b", "c2b", "vdd", "vss"]}
STRAP_PADS = ["outp", "sensep"]


def columns():
    """The x of each net's column on its own side, and its width."""
    place, x = {}, AXIS_ROOM
    for nets in SLOTS:
        width = max(HEAVY.get(net, COLUMN) for net in nets)
        for net in nets:
            place[net] = (x + width // 2, HEAVY.get(net, COLUMN))
        x += width + COLUMN_SPACE
    return place


def sides(net):
    if net in LEFT:
        return [-1]
    if net in SWAP:
        return [1]
    return [-1, 1]


def home(net):
    """The column of a net: its own slot, or its p partner's."""
    return net if net in LEFT or net not in SWAP else SWAP[net]

# MIM units beside the rows, left of the axis (their mirror images on the right): the block whose band
# they share, the units stacked from the bottom up, with the metal4 links of each plate to its column
CAP_GROUPS = [
    ("booster_n", [["xbn.XCCA"]]),
    ("cmfb", [["xcmfb.XCCP1", "xcmfb.XCCP2"], ["xcmfb.XCSP"]]),
]
CAP_CLEAR = 1400        # metal3 of other nets from a bottom plate
TAB = 1200              # bottom plate past the unit, for its vias up to metal4
LINK = 800


def build():
    layout = db.Layout()
    layout.dbu = 0.001
    top = Canvas(layout, "ota")
    place = columns()
    reach = {}          # (net, side) -> y extents that the column must reach

    def column_x(net, side):
        x, width = place[home(net)]
        return side * x, width

    def land(net, side, x0, x1, y0, y1):
        """Carry a metal2 track on to its net's column and drop a via array there."""
        xc, width = column_x(net, side)
        top.box("met2", min(x0, xc - width // 2 - 100), y0, max(x1, xc + width // 2 + 100), y1)
        top.cuts("met2", xc - width // 2, y0, xc + width // 2, y1)
        reach.setdefault((net, side), []).extend([y0, y1])

    def flip(side, x0, x1):
        """A span given left of the axis, on the given side."""
        return (x0, x1) if side < 0 else (-x1, -x0)

    def mirrored(layer, side, x0, y0, x1, y1):
        a, b = flip(side, x0, x1)
        top.box(layer, a, y0, b, y1)

    def link(net, side, x, y0, y1):
        """A metal4 link from x (left of the axis, mirrored on the right) to the net's column."""
        xc, width = column_x(net, side)
        top.box("met4", -x if side > 0 else x, y0, xc - side * width // 2, y1)
        top.box("met3", xc - width // 2, y0, xc + width // 2, y1)
        top.cuts("met3", xc - width // 2, y0, xc + width // 2, y1)
        reach.setdefault((net, side), []).extend([y0, y1])

    # rows from the bottom up, with a guard ring round each block that has one
    y, placed, bands, rings = 0, [], {}, {}
    for block, names, kind in STACK:
        if kind:
            y += RING_GAP + RING
        boxes = []
        for name in names:
            piece = ROWS[name].draw(layout)
            dy = y - piece.box.bottom
            top.cell.insert(db.CellInstArray(piece.cell.cell_index(), db.Trans(0, dy)))
            placed.append((block, piece, dy))
            boxes.append(piece.box.moved(0, dy))
            y = boxes[-1].top + ROW_GAP
        box = boxes[0]
        for other in boxes[1:]:
            box += other
        if kind:
            rings[block] = ring(top, box, kind)
            box = box.enlarged(RING_GAP + RING, RING_GAP + RING)
        bands[block] = box
        y = box.top + BLOCK_GAP

    # every track on to its column
    for block, piece, dy in placed:
        segments = []
        for level in piece.levels:
            pieces = level.segments()
            for k, (net, x0, x1) in enumerate(pieces):
                segments.append((net, x0, x1, level.y0, level.y1, "both" if len(pieces) == 1 else ("left", "right")[k]))
        for bar in piece.bars:
            segments.append((bar.left, bar.x0, bar.x1, bar.y0, bar.y1, bar.side))
        for net, x0, x1, y0, y1, side in segments:
            if home(net) not in place:
                continue
            # a track runs out to its column only where no other track on its height stands in the way
            others = [(a, b) for other, a, b, c, d, _ in segments if other != net and c < y1 and y0 < d]
            low = max([b + 300 for a, b in others if b <= x0] + [-10 ** 9])
            high = min([a - 300 for a, b in others if a >= x1] + [10 ** 9])
            landed = False
            for s in sides(net):
                xc, width = column_x(net, s)
                free = low <= xc - width // 2 - 100 and xc + width // 2 + 100 <= high
                if (side == "both" or (side == "left") == (s < 0)) and free:
                    land(net, s, x0, x1, y0 + dy, y1 + dy)
                    landed = True
            crossed = net in SWAP and side != "both" and (side == "left") != (net in LEFT)
            assert landed or crossed, f"{piece.name}: the track of {net} reaches none of its columns"

    # the input pair's gates: inp on the top bar left and the bottom bar right, inn the mirror image. The
    # bottom bar crosses over to a track below it, inp in metal2 and inn over it in metal3.
    block, piece, dy = next(item for item in placed if item[1].name == "input")
    low = {bar.side: bar for bar in piece.bars if bar.direction == "down"}
    y0, y1 = low["left"].y0 + dy, low["left"].y1 + dy
    below = (y0 - 700, y0 - 300)
    bridge = 650
    top.box("met2", -200, y0, low["right"].x0, y1)
    top.box("met2", -200, below[0], 200, y1)
    land("inp", -1, -200, 200, *below)
    top.box("met2", low["left"].x1, y0, -bridge + 185, y1)
    land("inn", 1, bridge - 185, bridge + 185, *below)
    for x, (a, b) in ((-bridge, (y0, y1)), (bridge, below)):
        top.cuts("met2", x - 200, a, x + 200, b)
    top.box("met3", -bridge - 200, y0, 200, y1)
    top.box("met3", -200, below[0], 200, y1)
    top.box("met3", -200, below[0], bridge + 200, below[1])

    # taps: in a ring the substrate taps join it, elsewhere each tap goes to its supply's columns
    for block, piece, dy in placed:
        for body, rail in piece.rails:
            rail = rail.moved(0, dy)
            if body == "vss" and block in rings:
                left, right = rings[block][2], rings[block][3]
                top.box("met1", left.right, rail.bottom, right.left, rail.top)
            elif body in ("vdd", "vss"):
                for side in (-1, 1):
                    xc, width = column_x(body, side)
                    if rail.left < xc - width // 2 and xc + width // 2 < rail.right:
                        top.stack("met1", "met2", xc - width // 2, rail.bottom, xc + width // 2, rail.top)
                    else:
                        end = rail.left if side < 0 else rail.right
                        top.stack("met1", "met2", end - side * 600, rail.bottom, end, rail.top)
                        top.box("met2", end, rail.bottom, xc + side * width // 2, rail.top)
                    top.cuts("met2", xc - width // 2, rail.bottom, xc + width // 2, rail.top)

    # guard rings to ground through their top and bottom sides, the cmfb's on a line of its own
    for block, sides_of_ring in rings.items():
        ground = "cmfb_ground" if block == "cmfb" else "vss"
        for side_box in sides_of_ring[:2]:
            for side in (-1, 1):
                xc, width = column_x(ground, side)
                end = side_box.left if side < 0 else side_box.right
                top.box("met1", end, side_box.bottom, xc + side * width // 2, side_box.top)
                top.stack("met1", "met2", xc - width // 2, side_box.bottom, xc + width // 2, side_box.top)
                top.cuts("met2", xc - width // 2, side_box.bottom, xc + width // 2, side_box.top)
                reach.setdefault((ground, side), []).extend([side_box.bottom, side_box.top])

    # pins: on the bottom and top edges at the ends of their columns, the supplies' columns all the way
    bottom_edge = -1500
    top_edge = max(band.top for band in bands.values()) + 1500 + PAD
    for net in ("vdd", "vss"):
        for side in (-1, 1):
            reach.setdefault((net, side), []).extend([0, top_edge - PAD])
    for y, nets in ((bottom_edge, EDGE_PINS["bottom"]), (top_edge, EDGE_PINS["top"])):
        for net in nets:
            if net in SWAP:
                ends = [(net, -1), (SWAP[net], 1)]
            else:
                ends = [(net, side) for side in sides(net) if (net, side) in reach]
            for name, side in ends:
                reach[(name, side)].append(y)
                xc, width = column_x(name, side)
                if net in STRAP_PADS:
                    half = max(PAD, width + 200) // 2
                    top.box("met4", xc - half, y - PAD, xc + half, y)
                    top.cuts("met3", xc - width // 2, y - PAD, xc + width // 2, y)
                    top.label("met4", name, xc, y - PAD // 2)
                elif net in SWAP or side == ends[0][1]:
                    top.label("met3", name, xc, y + (200 if y == bottom_edge else -200))

    # the cmfb's ground line meets the supply's at the pin
    for side in (-1, 1):
        (a, narrow), (b, wide) = column_x("cmfb_ground", side), column_x("vss", side)
        top.box("met4", min(a, b) - wide // 2, top_edge - PAD, max(a, b) + wide // 2, top_edge)
        for x, width in ((a, narrow), (b, wide)):
            top.cuts("met3", x - width // 2, top_edge - PAD, x + width // 2, top_edge)
        reach[("cmfb_ground", side)].append(top_edge)

    # capacitors beside the outermost column of their band, drawn left of the axis and mirrored: one
    # bottom plate and one top plate over each group, and a metal4 link from each plate to its column
    edge, plates = -max(abs(band.left) for band in bands.values()) - 1000, {}
    for block, groups in CAP_GROUPS:
        band = bands[block]
        right = -max(x + width // 2 for (net, _), ys in reach.items() for x, width in [place[home(net)]]
                     if min(ys) < band.top and band.bottom < max(ys)) - CAP_CLEAR
        y = band.bottom
        for group in groups:
            size = round(CAPACITORS[group[0]][0] * 1000)
            top_net, bottom_net = CAPACITORS[group[0]][1:]
            assert all(CAPACITORS[unit][1:] == (top_net, bottom_net) for unit in group)
            height = len(group) * size + (len(group) - 1) * 1000
            x = right - TAB - 200 - size
            edge = min(edge, x - 1400)
            plates[group[0]] = (x, y, size, height)
            for side in (-1, 1):
                for k in range(len(group)):
                    capacitor(top, flip(side, x, x + size)[0], y + k * (size + 1000), size)
                mirrored("met3", side, x - 200, y - 200, right, y + height + 200)
                mirrored("met4", side, x + 100, y + 100, x + size - 100, y + height - 100)
                mirrored("met4", side, right - TAB + 100, y, right - 100, y + LINK)
                a, b = flip(side, right - TAB + 100, right - 100)
                top.cuts("met3", a, y, b, y + LINK)
                link(bottom_net if side < 0 else SWAP.get(bottom_net, bottom_net), side, right - TAB + 100, y, y + LINK)
                link(top_net if side < 0 else SWAP.get(top_net, top_net), side, x + size - 200,
                     y + height - 100 - LINK, y + height - 100)
            y += height + 1700

    # strap pins on the left edge, their mirror images on the right: bnp on its capacitor's top plate with
    # pgp just above, and bpp and ngp in booster_p's band
    x, y, size, height = plates["xbn.XCCA"]
    middle = snap(bands["booster_p"].center().y)
    straps = [("bnp", y + height - 100 - PAD), ("pgp", y + height + 1200),
              ("bpp", middle - PAD - 600), ("ngp", middle + 600)]
    for net, pad in straps:
        for side in (-1, 1):
            name = net if side < 0 else SWAP[net]
            mirrored("met4", side, edge, pad, edge + PAD, pad + PAD)
            top.label("met4", name, side * -(edge + PAD // 2), pad + PAD // 2)
            if net == "bnp":
                mirrored("met4", side, edge, pad, x + 100, pad + PAD)
            else:
                link(name, side, edge, pad + PAD // 2 - LINK // 2, pad + PAD // 2 + LINK // 2)

    for (net, side), ys in reach.items():
        xc, width = column_x(net, side)
        top.box("met3", xc - width // 2, min(ys), xc + width // 2, max(ys))
    for net in PROBED:
        for side in sides(net):
            xc, _ = column_x(net, side)
            ys = reach[(net, side)]
            top.label("met3", net, xc, (min(ys) + max(ys)) // 2)
    labels = {shape.text.string for index in layout.layer_indexes() for shape in top.cell.shapes(index).each()
              if shape.is_text()}
    assert labels >= set(PORTS), f"ports with no pin: {set(PORTS) - labels}"
    return layout


if __name__ == "__main__":
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/ota.gds")
    target.parent.mkdir(parents=True, exist_ok=True)
    build().write(str(target))
