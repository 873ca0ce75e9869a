# Layout of the gain-boosted OTA (cells/ota.spice), written to build/gds/ota.gds
import re
import sys
from itertools import combinations
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).parent))
from devices import LAYERS, RING, RING_GAP, Canvas, Island, ResistorRow, Row, capacitor, ring, snap  # noqa: E402

# device sizes in the schematic's order: total W and L in um, and fingers. The fingers follow the
# schematic's nf, because the models are binned by finger width.
SIZES = {
    # ota_core
    "xcore.XM1": (360, 0.25, 36), "xcore.XM2": (360, 0.25, 36), "xcore.XMT": (205, 1, 41),
    "xcore.XMFP": (600, 0.5, 50), "xcore.XMFN": (600, 0.5, 50),
    "xcore.XMCP": (280, 0.18, 28), "xcore.XMCN": (280, 0.18, 28),
    "xcore.XMNP": (180, 0.18, 18), "xcore.XMNN": (180, 0.18, 18),
    "xcore.XMBP": (98, 0.5, 14), "xcore.XMKP": (98, 0.5, 14), "xcore.XMBN": (98, 0.5, 14), "xcore.XMKN": (98, 0.5, 14),
    # booster_n
    "xbn.XMIA": (20, 0.25, 4), "xbn.XMIB": (20, 0.25, 4), "xbn.XMT": (10, 1, 2),
    "xbn.XMSA": (4, 0.5, 1), "xbn.XMSB": (4, 0.5, 1), "xbn.XMSR": (8, 0.5, 1), "xbn.XMST": (15, 1, 3),
    "xbn.XMPA": (30, 1, 3), "xbn.XMPB": (30, 1, 3), "xbn.XMCA": (10, 0.25, 1), "xbn.XMCB": (10, 0.25, 1),
    "xbn.XMKA": (5, 1, 1), "xbn.XMKB": (5, 1, 1),
    # booster_p
    "xbp.XMIA": (20, 0.15, 4), "xbp.XMIB": (20, 0.15, 4), "xbp.XMT": (20, 1, 2),
    "xbp.XMSA": (4, 0.25, 1), "xbp.XMSB": (4, 0.25, 1), "xbp.XMSR": (8, 0.25, 1), "xbp.XMST": (40, 1, 4),
    "xbp.XMKA": (15, 1, 3), "xbp.XMKB": (15, 1, 3), "xbp.XMCA": (5, 0.5, 1), "xbp.XMCB": (5, 0.5, 1),
    "xbp.XMLA": (10, 1, 1), "xbp.XMLB": (10, 1, 1),
    # cmfb switches
    **{f"xcmfb.XM{n}N": (6, 0.15, 1) for n in (1, 3, 5, 7)}, **{f"xcmfb.XM{n}N": (4, 0.15, 1) for n in (2, 4, 6, 8)},
    **{f"xcmfb.XM{n}P": (12, 0.15, 1) for n in (1, 3, 5, 7)}, **{f"xcmfb.XM{n}P": (8, 0.15, 1) for n in (2, 4, 6, 8)},
}

# res_high_po units: W and L in um, the nets at their two heads
RESISTORS = {
    **{f"xcore.XRF{side.upper()}{k}": (2, 9.26, "vdd", f"xcore.r{side}") for side in "pn" for k in range(1, 6)},
    **{f"xcore.XR{half}{side.upper()}{k}": (2, 6.25, f"xcore.d{half.lower()}{side}", "vss")
       for half in "BK" for side in "pn" for k in (1, 2)},
}

# MIM capacitors: side in um, top plate net, bottom plate net
CAPACITORS = {
    "xcore.XCLP": (39, "outp", "vss"), "xcore.XCLN": (39, "outn", "vss"),
    "xbn.XCCA": (16, "bnp", "vss"), "xbn.XCCB": (16, "bnn", "vss"),
    "xbp.XCCA": (10, "bpp", "vss"), "xbp.XCCB": (10, "bpn", "vss"),
    "xcmfb.XCCP1": (4.85, "ctl", "sensep"), "xcmfb.XCCP2": (4.85, "ctl", "sensep"),
    "xcmfb.XCCN1": (4.85, "ctl", "sensen"), "xcmfb.XCCN2": (4.85, "ctl", "sensen"),
    "xcmfb.XCSP": (3.4, "xcmfb.tcp", "xcmfb.bcp"), "xcmfb.XCSN": (3.4, "xcmfb.tcn", "xcmfb.bcn"),
}

PORTS = ("vdd vss inp inn outp outn sensep sensen vcmo c1 c1b c2 c2b nbias pbias pfold nbot pcas ncas "
         "vrp vrn bnp bnn pgp pgn bpp bpn ngp ngn").split()
# inner nets that the benches probe, labelled as well
PROBED = ["fp", "fn", "sp", "sn", "ctl", "xcore.rp", "xcore.rn", "xcore.dbp", "xcore.dkp", "xcore.dbn", "xcore.dkn"]

# the p side of each differential pair is drawn left of the axis, the n side is its mirror image
PAIRS = [("inp", "inn"), ("fp", "fn"), ("sp", "sn"), ("outp", "outn"), ("pgp", "pgn"), ("ngp", "ngn"),
         ("bnp", "bnn"), ("bpp", "bpn"), ("sensep", "sensen"), ("xbn.fa", "xbn.fb"), ("xbp.fa", "xbp.fb"),
         ("xcmfb.tcp", "xcmfb.tcn"), ("xcmfb.bcp", "xcmfb.bcn"), ("xcore.rp", "xcore.rn"),
         ("xcore.dbp", "xcore.dbn"), ("xcore.dkp", "xcore.dkn")]
SWAP = {**dict(PAIRS), **{n: p for p, n in PAIRS}}
LEFT = {p for p, _ in PAIRS}

# nets that carry 100 uA or more get 2 um tracks and columns, with via arrays where they change level
HEAVY = {net: 2000 for net in ["vdd", "vss", "xcore.tail", "fp", "fn", "sp", "sn", "outp", "outn", "xcore.rp",
                               "xcore.rn", "xcore.dbp", "xcore.dbn", "xcore.dkp", "xcore.dkn"]}

# fingers and units placed so far, checked against the tables once every row is listed
drawn = {name: 0 for name in SIZES}
drawn_units = {name: 0 for name in RESISTORS}


def finger(device):
    width, length, fingers = SIZES[device]
    w = round(width * 1000 / fingers)
    assert w % 5 == 0 and abs(w * fingers - width * 1000) <= 10 * width, f"{device}: {fingers} fingers of {w} nm"
    return round(length * 1000), w


SWAP_LETTERS = {"A": "B", "B": "A"}


def interleave(count, mirrored=True):
    """A and B finger pairs, count of each, left to right. In a mirrored row the right half is the left
    half mirrored with A and B swapped, and the left half is the ABBA pattern with the fewest letters
    changed so that the distances of its A pairs from the axis add up to those of its B pairs, which puts
    both centroids exactly on the axis. Elsewhere the right half is the left half mirrored as it is."""
    base = ("ABBA" * count)[:count]
    if not mirrored:
        assert base.count("A") == base.count("B"), f"{count} finger pairs a device do not split in halves"
        return base + base[::-1]

    def balanced(left):
        return sum((2 * (count - k) - 1) * (1 if letter == "A" else -1) for k, letter in enumerate(left)) == 0

    def runs(left):
        return max(len(run) for run in re.findall(r"A+|B+", left))

    for flips in range(count + 1):
        found = []
        for places in combinations(range(count), flips):
            left = "".join(SWAP_LETTERS[letter] if k in places else letter for k, letter in enumerate(base))
            if balanced(left) and runs(left) <= 2:
                found.append(left)
        if found:
            left = min(found)
            return left + "".join(SWAP_LETTERS[letter] for letter in left[::-1])
    raise ValueError(f"no common-centroid pattern of {count} finger pairs a device")


def pair(source, a, b, body=None, mirrored=True):
    """Two devices on a common source, in finger pairs that share a drain, interleaved, with a dummy at
    each end. a and b are (device, drain, gate)."""
    assert SIZES[a[0]][2] == SIZES[b[0]][2] and SIZES[a[0]][2] % 2 == 0, f"{a[0]}, {b[0]}: an even, equal nf"
    assert finger(a[0]) == finger(b[0])
    nets, gates = [source, source], [source]
    for letter in interleave(SIZES[a[0]][2] // 2, mirrored):
        device, drain, gate = a if letter == "A" else b
        drawn[device] += 2
        nets += [drain, source]
        gates += [gate, gate]
    return Island(nets + [source], gates + [source], *finger(a[0]), body=body)


def fingers(source, device, drain, gate, count=None, body=None, dummies=True):
    """Fingers of one device, source and drain in turn from the left, with a dummy at each end unless it
    is no pair's half. An odd count ends in a drain."""
    count = count or SIZES[device][2]
    drawn[device] += count
    nets, gates = [(source, drain)[k % 2] for k in range(count + 1)], [gate] * count
    if dummies:
        nets, gates = [nets[0]] + nets + [nets[-1]], [nets[0]] + gates + [nets[-1]]
    return Island(nets, gates, *finger(device), body=body)


def mirror(island):
    return Island(island.nets[::-1], island.gates[::-1], island.l, island.w, island.body)


def abba(a, b, count):
    """Two devices without a common terminal as islands A B B A of count fingers, each with its own end
    dummies, the right pair the mirror image of the left. a and b are (source, device, drain, gate, body).
    An odd count ends an island in its drain: A's drains then face outwards and B's inwards, so that
    neighbouring islands meet on like nets (A's source beside B's, or B's drains together)."""
    def island(device):
        return fingers(*device[:4], count=count, body=device[4])

    outward = mirror if count % 2 else (lambda island: island)
    return [outward(island(a)), island(b), mirror(island(b)), mirror(outward(island(a)))]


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


def resistors(name, units, order):
    """A row of resistor units, (top net, bottom net) left to right, with a dummy unit at each end."""
    sizes = set()
    for unit in units:
        matches = [device for device, (w, l, *heads) in RESISTORS.items()
                   if sorted(heads) == sorted(unit) and drawn_units[device] < 1]
        assert matches, f"{name}: no unit left from {unit[0]} to {unit[1]}"
        drawn_units[matches[0]] += 1
        sizes.add(RESISTORS[matches[0]][:2])
    assert len(sizes) == 1, f"{name}: one size a row"
    w, l = sizes.pop()
    dummy = (units[0][1], units[0][1])
    return ResistorRow(name, [dummy] + list(units) + [dummy], round(w * 1000), round(l * 1000), SWAP, HEAVY, order)


def row(name, kind, body, islands, up, **options):
    return Row(name, kind, body, islands, set(up), SWAP, **options)


core = dict(widths=HEAVY)
# In the ABBA rows of one gate net the gates of the left A and the right B island go up and the others'
# down, so that each end track runs beside bars over both devices. Matched rows get a tap above as well
# as below, so that the top bar and track see what the bottom ones see.
CROSSED = (0, 2)
matched = dict(core, tap_above=True)
fold = [("xcore.rp", "xcore.XMFP", "fp", "pfold", None), ("xcore.rn", "xcore.XMFN", "fn", "pfold", None)]
ROWS = {
    "tail": row("tail", "n", "vss", [fingers("vss", "xcore.XMT", "xcore.tail", "nbias", dummies=False)], ["nbias"],
                order=["vss", "xcore.tail"], **core),
    "input": row("input", "n", "vss", [pair("xcore.tail", ("xcore.XM1", "fn", "inp"), ("xcore.XM2", "fp", "inn"))],
                 ["inp"], order=["xcore.tail", "fp", "fn", "xcore.tail"], **core),
    # folding sources, each over its own resistors: ABBA islands in two rows, A = XMFP, 13 fingers an
    # island below and 12 above
    "fold_res": resistors("fold_res", [("xcore.rp", "vdd")] * 5 + [("xcore.rn", "vdd")] * 5, ["vdd"]),
    "fold_lower": row("fold_lower", "p", "vdd", abba(*fold, 13), [], up_islands=CROSSED,
                      order=["xcore.rp", "fp", "fn", "xcore.rn"], **matched),
    "fold_upper": row("fold_upper", "p", "vdd", abba(*fold, 12), [], up_islands=CROSSED,
                      order=["xcore.rp", "fp", "fn", "xcore.rn"], **matched),
    # cascodes as ABBA islands, the PMOS ones each in its own n-well tied to its source. Each gate net
    # takes the top bar on its own half and the bottom bar on the other, and the two bottom bars swap
    # halves in the spine (TWISTED), so that both gates see the rows above and below alike.
    "cascode_p": row("cascode_p", "p", "vdd", abba(("fp", "xcore.XMCP", "outp", "pgp", "fp"),
                                                   ("fn", "xcore.XMCN", "outn", "pgn", "fn"), 14),
                     [], up_islands=CROSSED, order=["fp", "outp", "outn", "fn"], **matched),
    "cascode_n": row("cascode_n", "n", "vss", abba(("sp", "xcore.XMNP", "outp", "ngp", None),
                                                   ("sn", "xcore.XMNN", "outn", "ngn", None), 9),
                     [], up_islands=CROSSED, order=["sp", "outp", "outn", "sn"], **matched),
    # bottom sources, fixed half and CMFB half, each pair as ABBA islands over its own resistors
    "bottom": row("bottom", "n", "vss", abba(("xcore.dbp", "xcore.XMBP", "sp", "nbot", None),
                                             ("xcore.dbn", "xcore.XMBN", "sn", "nbot", None), 7),
                  [], up_islands=CROSSED, order=["sp", "xcore.dbp", "xcore.dbn", "sn"], **matched),
    "bottom_cmfb": row("bottom_cmfb", "n", "vss", abba(("xcore.dkp", "xcore.XMKP", "sp", "ctl", None),
                                                       ("xcore.dkn", "xcore.XMKN", "sn", "ctl", None), 7),
                       [], up_islands=CROSSED, order=["sp", "xcore.dkp", "xcore.dkn", "sn"], **matched),
    "bottom_res": resistors("bottom_res", [("xcore.dbp", "vss")] * 2 + [("xcore.dkp", "vss")] * 2 +
                            [("xcore.dkn", "vss")] * 2 + [("xcore.dbn", "vss")] * 2,
                            ["xcore.dbp", "xcore.dkp", "vss"]),
    # booster_n
    "bn_sinks": row("bn_sinks", "n", "vss", [
        chain("vdd", ("xbn.XMSR", "vrp"), "xbn.ctail"),
        chain("xbn.tail", ("xbn.XMT", "nbias"), "vss", ("xbn.XMT", "nbias"), "xbn.tail"),
        chain("bnp", ("xbn.XMKA", "nbias"), "vss", ("xbn.XMKB", "nbias"), "bnn"),
        chain("vss", ("xbn.XMST", "nbias"), "xbn.ctail", ("xbn.XMST", "nbias"), "vss", ("xbn.XMST", "nbias"),
              "xbn.ctail")], ["nbias"], axis=2),
    "bn_input": row("bn_input", "n", "vss", [
        dummied(chain("xbn.fa", ("xbn.XMSA", "fp"), "xbn.ctail")),
        pair("xbn.tail", ("xbn.XMIA", "xbn.fa", "fp"), ("xbn.XMIB", "xbn.fb", "fn"), mirrored=False),
        dummied(chain("xbn.ctail", ("xbn.XMSB", "fn"), "xbn.fb"))], ["fp"], mirrored=False),
    "bn_sources": row("bn_sources", "p", "vdd", [
        chain("bnp", ("xbn.XMCA", "pcas"), "xbn.fa"),
        chain("xbn.fa", ("xbn.XMPA", "pbias"), "vdd", ("xbn.XMPA", "pbias"), "xbn.fa", ("xbn.XMPA", "pbias"), "vdd",
              ("xbn.XMPB", "pbias"), "xbn.fb", ("xbn.XMPB", "pbias"), "vdd", ("xbn.XMPB", "pbias"), "xbn.fb"),
        chain("xbn.fb", ("xbn.XMCB", "pcas"), "bnn")], ["pcas"]),
    # booster_p: the input pair in an n-well on its tail, the sense pair and reference in wells on theirs
    "bp_sinks": row("bp_sinks", "n", "vss", [
        chain("bpp", ("xbp.XMCA", "ncas"), "xbp.fa"),
        chain("xbp.fa", ("xbp.XMKA", "nbias"), "vss", ("xbp.XMKA", "nbias"), "xbp.fa", ("xbp.XMKA", "nbias"), "vss",
              ("xbp.XMKB", "nbias"), "xbp.fb", ("xbp.XMKB", "nbias"), "vss", ("xbp.XMKB", "nbias"), "xbp.fb"),
        chain("xbp.fb", ("xbp.XMCB", "ncas"), "bpn")], ["ncas"]),
    "bp_input": row("bp_input", "p", "vdd", [
        dummied(chain("xbp.fa", ("xbp.XMSA", "sp"), "xbp.ctail", body="xbp.ctail")),
        pair("xbp.tail", ("xbp.XMIA", "xbp.fa", "sp"), ("xbp.XMIB", "xbp.fb", "sn"), body="xbp.tail", mirrored=False),
        dummied(chain("xbp.ctail", ("xbp.XMSB", "sn"), "xbp.fb", body="xbp.ctail"))], ["sp"], mirrored=False),
    # the reference on the axis of a row of its own, so that the input row is symmetric
    "bp_reference": row("bp_reference", "p", "vdd", [chain("xbp.ctail", ("xbp.XMSR", "vrn"), "vss", body="xbp.ctail")],
                        ["vrn"]),
    "bp_sources": row("bp_sources", "p", "vdd", [
        chain("bpp", ("xbp.XMLA", "pbias"), "vdd", ("xbp.XMST", "pbias"), "xbp.ctail", ("xbp.XMST", "pbias"), "vdd",
              ("xbp.XMT", "pbias"), "xbp.tail", ("xbp.XMT", "pbias"), "vdd", ("xbp.XMST", "pbias"), "xbp.ctail",
              ("xbp.XMST", "pbias"), "vdd", ("xbp.XMLB", "pbias"), "bpn")], ["pbias"]),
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
assert all(drawn_units.values()), [name for name, count in drawn_units.items() if not count]

# blocks from the bottom edge up, each a stack of rows, and the guard ring around it if any. A block
# without rows is a band of MIMs (CAP_LINES).
STACK = [
    ("tail", ["tail"], None),
    ("input", ["input"], "p"),
    ("booster_n", ["bn_sinks", "bn_input", "bn_sources"], "p"),
    ("booster_n_caps", [], None),
    ("fold_res", ["fold_res"], None),
    ("fold", ["fold_lower", "fold_upper"], None),
    ("cascode_p", ["cascode_p"], None),
    ("cascode_n", ["cascode_n"], None),
    ("load_caps", [], None),
    ("booster_p", ["bp_sinks", "bp_input", "bp_sources", "bp_reference"], "p"),
    ("booster_p_caps", [], None),
    ("bottom", ["bottom", "bottom_cmfb"], None),
    ("bottom_res", ["bottom_res"], None),
    ("cmfb", ["cmfb_n", "cmfb_p"], "p"),
]
BANDS = {block for block, names, _ in STACK if not names}
# rows whose bottom gate bars swap halves in the spine: the gap between the halves' tracks, and the x of
# the two climbs from the axis. The far climb stands 1.2 um out because a metal3 gap of 0.7 to 1.1 um
# between climbs holds no fill block and still leaves room for fill.
TWISTED = ["cascode_p", "cascode_n"]
TWIST_GAP = 400
TWIST_WIRE = 400
TWIST_NEAR = 400
TWIST_FAR = 1200
ROW_GAP = 1500
BLOCK_GAP = 1500

# vertical metal3 columns, one slot a net from the spine outwards: a p net sits left of the axis and its
# n net at the mirror position, and a net that belongs to neither half gets both places. Nets that share
# a slot follow each other from the bottom up.
SLOTS = [
    ["xcore.tail", "xbn.tail", "xcore.rp", "outp"],
    ["fp", "sp", "sensep"],
    ["inp", "xbn.fa", "ngp", "xcore.dbp"],
    ["vrp", "pgp", "xbp.fa", "xcore.dkp"],
    ["pcas", "bpp", "xcmfb.tcp"],
    ["pfold", "xbp.tail", "xcmfb.bcp"],
    ["nbias", "xbp.ctail", "vcmo"],
    ["pbias", "c1"],
    ["xbn.ctail", "ncas"],
    ["bnp", "vrn"],
    ["ctl"], ["nbot"],
    ["vdd"], ["vss"],
    ["c2"], ["c1b"], ["c2b"],
    ["cmfb_ground"],
]
# The MIMs sit in a spine clear of every column, because their bottom plates are metal3
SPINE = 19500
AXIS_ROOM = SPINE + 1500
COLUMN = 400
COLUMN_SPACE = 500
PAD = 1600              # strap pins, with room for a via4 pad
EDGE_PINS = {"bottom": ["inp", "vrp", "pcas", "pfold", "nbias", "pbias"],
             "top": ["outp", "sensep", "nbot", "vcmo", "c1", "ncas", "vrn", "c2", "c1b", "c2b", "vdd", "vss"]}
STRAP_PADS = ["outp", "sensep"]

# Chip-level fill keeps clear of drawn diff, poly, li and metal but not of capm, and its grid is not
# centred on our axis, so it would land under the MIMs (capm.10) and unevenly over the matched rows. The
# kit's fill-block layers stop it: under every MIM unit on the levels below its bottom plate, around the
# units on met3, over the matched rows' stretch of the spine on met3 and met4, and over the resistor
# bodies on met1 and met2. Magic reads a block as an obstruction on its layer's own plane: it checks the
# metal spacing against it, erases diffusion and poly under it, and leaves the wires beside it out of the
# extracted capacitance. Each block therefore keeps the metal spacing (0.5 and 1 um for diff and poly)
# from the shapes of its own level, a gap too narrow for a fill shape, and blocks that would hide more
# than a fraction of a percent of a wire's capacitance are left out (met1 and met2 over the transistor
# rows, met4 over the MIM bands).
FILL_BLOCKS = {"mims": ["diff_block", "poly_block", "met1_block", "met2_block"], "bands": ["met3_block"],
               "rows": ["met3_block", "met4_block"], "resistors": ["met1_block", "met2_block"]}
MATCHED_BLOCKS = ["input", "booster_n", "fold_res", "fold", "cascode_p", "cascode_n", "booster_p", "bottom",
                  "bottom_res"]
# the shapes that each block keeps clear of, and by how much
FILL_LEVELS = {"diff_block": ["diff", "tap", "poly"], "poly_block": ["diff", "tap", "poly"], "met1_block": ["met1"],
               "met2_block": ["met2"], "met3_block": ["met3"], "met4_block": ["met4"]}
FILL_CLEARANCE = {"diff_block": 500, "poly_block": 1000, "met1_block": 280, "met2_block": 280, "met3_block": 400,
                  "met4_block": 400}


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


# MIMs, from the bottom of the block named up: each line one unit on the axis, or a p unit left of it
# and its n mirror image. Every plate reaches its column through a metal4 link. No MIM may stand over
# nwell, diff, tap, poly, li or met1 (capm.10), so the spine's units fill bands of their own between the
# rows, and the CMFB's small units stand beside its switch rows, inside its ring's height.
CAP_LINES = [
    ("booster_n_caps", [("xbn.XCCA", "xbn.XCCB")]),
    ("load_caps", [("xcore.XCLP",), ("xcore.XCLN",)]),
    ("booster_p_caps", [("xbp.XCCA", "xbp.XCCB")]),
    ("cmfb", [("xcmfb.XCCP1", "xcmfb.XCCN1"), ("xcmfb.XCCP2", "xcmfb.XCCN2"), ("xcmfb.XCSP", "xcmfb.XCSN")]),
]
CAP_AXIS = 1000         # capm from the axis, for a pair's two bottom plates
BESIDE = 1000           # capm from a ring's outer edge, for units beside a block's rows
TAB = 1200              # bottom plate below the unit, for its vias up to metal4
LINK = 800
CAP_SPACE = 1600        # between one line's tabs and the next line's plates


def line_height(line):
    return TAB + 200 + round(CAPACITORS[line[0]][0] * 1000) + 200


def band_height(block):
    lines = dict(CAP_LINES).get(block, [])
    return sum(line_height(line) for line in lines) + CAP_SPACE * max(len(lines) - 1, 0)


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

    links = []          # (net, box) of every metal4 link, checked for shorts at the end

    def link(net, side, x, y0, y1):
        """A metal4 link from x across the net's column on the given side."""
        xc, width = column_x(net, side)
        box = db.Box(min(x, xc - width // 2), y0, max(x, xc + width // 2), y1)
        top.box("met4", box.left, y0, box.right, y1)
        top.box("met3", xc - width // 2, y0, xc + width // 2, y1)
        # a link that meets another of its net on the same column shares that one's vias
        near = [other for name, other in links if name == net and other.left <= xc <= other.right
                and other.bottom - 600 < y1 and y0 < other.top + 600]
        if near:
            top.box("met4", xc - width // 2, min([y0] + [other.bottom for other in near]),
                    xc + width // 2, max([y1] + [other.top for other in near]))
        else:
            top.cuts("met3", xc - width // 2, y0, xc + width // 2, y1)
        reach.setdefault((net, side), []).extend([y0, y1])
        links.append((net, box))

    # rows from the bottom up, with a guard ring round each block that has one
    y, placed, bands, rings = 0, [], {}, {}
    for block, names, kind in STACK:
        if not names:
            height = band_height(block)
            if height:
                bands[block] = db.Box(-SPINE, y, SPINE, y + height)
                y += height + BLOCK_GAP
            continue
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
        # where a pair's gates go up on one net and down on the other across the whole row, each bar's
        # track runs the row's length as far as it is free, so that both nets pass over the same taps
        spread = {bar.left for bar in piece.bars if bar.side == "both" and bar.left in SWAP}
        for net, x0, x1, y0, y1, side in segments:
            assert home(net) in place, f"{piece.name}: {net} has no column"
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
            if net in spread and (net, x0, x1, y0, y1, side) in [(bar.left, bar.x0, bar.x1, bar.y0, bar.y1, bar.side)
                                                                  for bar in piece.bars]:
                top.box("met2", max(piece.extent[0], low), y0 + dy, min(piece.extent[1], high), y1 + dy)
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

    # the cascode gates: every bar's track runs over its own half from the row's end to the spine, and
    # there each bottom bar's net climbs to its top bar on the other half. The net of the bottom right
    # bar climbs on metal3 next to the axis, the other further out, crossing over it on metal4.
    for block, piece, dy in placed:
        if piece.name not in TWISTED:
            continue
        bars = {(bar.direction, bar.side): bar for bar in piece.bars}
        assert len(piece.bars) == 4 and sorted(bars) == [("down", "left"), ("down", "right"), ("up", "left"), ("up", "right")]
        assert bars["up", "left"].left == bars["down", "right"].left == SWAP[bars["up", "right"].left]
        for (direction, side), bar in bars.items():
            x0, x1 = (piece.extent[0], -TWIST_GAP // 2) if side == "left" else (TWIST_GAP // 2, piece.extent[1])
            top.box("met2", x0, bar.y0 + dy, x1, bar.y1 + dy)
        low = (bars["down", "left"].y0 + bars["down", "left"].y1) // 2 + dy
        high = (bars["up", "left"].y0 + bars["up", "left"].y1) // 2 + dy
        middle = snap((piece.levels[0].y0 + piece.levels[-1].y1) / 2) + dy
        half = TWIST_WIRE // 2
        for x in (TWIST_NEAR, -TWIST_FAR):
            top.stack("met2", "met3", x - half, low - half, x + half, low + half)
            top.box("met3", x - half, low, x + half, middle + half)
        for x in (-TWIST_NEAR, TWIST_FAR):
            top.stack("met2", "met3", x - half, high - half, x + half, high + half)
            top.box("met3", x - half, middle - half, x + half, high)
        top.box("met3", -TWIST_NEAR - half, middle - half, TWIST_NEAR + half, middle + half)
        for x in (-TWIST_FAR, TWIST_FAR):
            top.stack("met3", "met4", x - half, middle - half, x + half, middle + half)
        top.box("met4", -TWIST_FAR - half, middle - half, TWIST_FAR + half, middle + half)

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

    # MIMs, each line clear of the one below; a unit's bottom plate reaches down to a tab with vias up to
    # metal4, and both plates link out to their columns on the unit's own side (an axis unit links its top
    # plate on the side of its net, its bottom plate on both)
    plates = []
    for block, lines in CAP_LINES:
        band = bands[block]
        inner = CAP_AXIS if block in BANDS else max(-band.left, band.right) + BESIDE
        y = band.bottom
        for line in lines:
            size = round(CAPACITORS[line[0]][0] * 1000)
            assert all(round(CAPACITORS[unit][0] * 1000) == size for unit in line)
            tab = (y, y + TAB)
            base = tab[1] + 200
            if len(line) == 1:
                spans = [(line[0], -size // 2, size // 2, [-1, 1])]
            else:
                spans = [(line[0], -inner - size, -inner, [-1]), (line[1], inner, inner + size, [1])]
            for unit, x0, x1, own in spans:
                assert max(abs(x0), abs(x1)) <= SPINE, f"{unit}: wider than the spine"
                top_net, bottom_net = CAPACITORS[unit][1:]
                capacitor(top, x0, base, size)
                plates.append(db.Box(x0 - 200, tab[0], x1 + 200, base + size + 200))
                top.box("met3", x0 - 200, tab[0], x1 + 200, base)
                top.box("met4", x0 - 200, tab[0] + 100, x1 + 200, tab[1] - 100)
                top.cuts("met3", x0, tab[0] + 100, x1, tab[1] - 100)
                for net, y0 in ((bottom_net, tab[0] + 100), (top_net, base + size - 100 - LINK)):
                    for side in (sides(net) if net in SWAP else own):
                        link(net, side, x0 + 300 if side < 0 else x1 - 300, y0, y0 + LINK)
            y = base + size + 200 + CAP_SPACE
        assert block not in BANDS or y - CAP_SPACE <= band.top, f"{block}: its MIMs overrun the band"

    # strap pins on the left edge beyond the outermost column, their mirror images on the right: bnp and
    # pgp in booster_n's band, bpp and ngp in booster_p's
    edge = -max([x + width // 2 for x, width in place.values()] + [-band.left for band in bands.values()]) - 1000 - PAD
    straps = []
    for block, (first, second) in (("booster_n", ("bnp", "pgp")), ("booster_p", ("bpp", "ngp"))):
        middle = snap(bands[block].center().y)
        straps += [(first, middle - PAD - 600), (second, middle + 600)]
    for net, pad in straps:
        for side in (-1, 1):
            name = net if side < 0 else SWAP[net]
            mirrored("met4", side, edge, pad, edge + PAD, pad + PAD)
            top.label("met4", name, side * -(edge + PAD // 2), pad + PAD // 2)
            link(name, side, side * -edge, pad + PAD // 2 - LINK // 2, pad + PAD // 2 + LINK // 2)

    # no two nets' links or columns may touch
    for k, (net, box) in enumerate(links):
        for other, other_box in links[k + 1:]:
            assert net == other or not box.enlarged(300, 300).overlaps(other_box), f"links of {net} and {other} touch"
    spans = {}
    for (net, side), ys in reach.items():
        xc, width = column_x(net, side)
        spans.setdefault((xc, side), []).append((min(ys), max(ys), net))
    for (xc, side), items in spans.items():
        items.sort()
        for (a0, a1, a), (b0, b1, b) in zip(items, items[1:]):
            assert a1 + 500 <= b0, f"columns of {a} and {b} overlap at x {xc}"

    for (net, side), ys in reach.items():
        xc, width = column_x(net, side)
        top.box("met3", xc - width // 2, min(ys), xc + width // 2, max(ys))
    for net in PROBED:
        for side in sides(net):
            xc, _ = column_x(net, side)
            ys = reach[(net, side)]
            top.label("met3", net, xc, (min(ys) + max(ys)) // 2)
    # fill blocks, each clear of its own level's shapes (the diff and poly blocks also keep Magic from
    # erasing the diffusion and poly under them)
    spine = {block: box & db.Box(-SPINE, box.bottom, SPINE, box.top) for block, box in bands.items()}
    regions = {"mims": db.Region(plates), "bands": db.Region([spine[block] for block in sorted(BANDS)]),
               "rows": db.Region([spine[block] for block in MATCHED_BLOCKS]),
               "resistors": db.Region(top.cell.begin_shapes_rec(layout.layer(*LAYERS["polyres"])))}
    covers = {}
    for name, layers in FILL_BLOCKS.items():
        for layer in layers:
            covers.setdefault(layer, db.Region()).insert(regions[name])
    for layer, region in covers.items():
        drawn = db.Region()
        for level in FILL_LEVELS[layer]:
            drawn.insert(top.cell.begin_shapes_rec(layout.layer(*LAYERS[level])))
        cover = (region - drawn.sized(FILL_CLEARANCE[layer])).merged().sized(-150).sized(150)
        top.cell.shapes(layout.layer(*LAYERS[layer])).insert(cover.with_area(250000, None, False))

    labels = {shape.text.string for index in layout.layer_indexes() for shape in top.cell.shapes(index).each()
              if shape.is_text()}
    assert labels >= set(PORTS), f"ports with no pin: {set(PORTS) - labels}"
    return layout


if __name__ == "__main__":
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/ota.gds")
    target.parent.mkdir(parents=True, exist_ok=True)
    build().write(str(target))
