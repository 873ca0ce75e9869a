import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT / "layout"))
import ota  # noqa: E402

# gate nets of the matched devices: input pair, folding and bottom sources, cascodes, booster inputs
# (the boosters' sense pairs share their gates with the input pairs and carry dummies too)
MATCHED = {"inp", "inn", "pfold", "nbot", "ctl", "pgp", "pgn", "ngp", "ngn", "fp", "fn", "sp", "sn"}
FINGERS = {
    "inp": ["xcore.XM1"], "inn": ["xcore.XM2"], "pfold": ["xcore.XMFP", "xcore.XMFN"],
    "nbot": ["xcore.XMBP", "xcore.XMBN"], "ctl": ["xcore.XMKP", "xcore.XMKN"],
    "pgp": ["xcore.XMCP"], "pgn": ["xcore.XMCN"], "ngp": ["xcore.XMNP"], "ngn": ["xcore.XMNN"],
    "fp": ["xbn.XMIA", "xbn.XMSA"], "fn": ["xbn.XMIB", "xbn.XMSB"],
    "sp": ["xbp.XMIA", "xbp.XMSA"], "sn": ["xbp.XMIB", "xbp.XMSB"],
}
CONDUCTORS = {"poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
              "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
              "met4": (71, 20)}
LABELS = {"li": 67, "met1": 68, "met2": 69, "met3": 70, "met4": 71}
# capm.10 of the kit's full KLayout deck: no capm may straddle these layers. signoff's decks leave it out.
# The deck reads li and met1 on every datatype but 5 (labels) and 44 (cuts), and we read the levels that
# the kit's fill generator writes on layers of their own (23/28, 28/28, 56/28, 36/28) as well.
CAPM = (89, 44)
EVERY = None
UNDER_CAPM = {"nwell": [(64, 20)], "diff": [(65, 20), (23, 28)], "tap": [(65, 44)], "poly": [(66, 20), (28, 28)],
              "li": [(67, EVERY), (56, 28)], "met1": [(68, EVERY), (36, 28)]}
# fill blocks: the level's own shapes, its block layer, the distance that fill keeps from both, and the
# smallest fill shape that the kit's generator draws on it
FILL = {"diff": ([(65, 20), (65, 44), (66, 20)], (22, 24), 500, 500),
        "poly": ([(65, 20), (65, 44), (66, 20)], (33, 24), 1000, 360),
        "met1": ([(68, 20)], (62, 24), 100, 300), "met2": ([(69, 20)], (105, 52), 100, 300),
        "met3": ([(70, 20)], (107, 24), 100, 500), "met4": ([(71, 20)], (112, 4), 100, 500)}
# the levels that must hold no fill under every MIM, over every matched row and over every resistor body
COVERED = {"mim": ["diff", "poly", "met1", "met2", "met3", "met4"], "row": ["met3", "met4"],
           "resistor": ["met1", "met2"]}
# pairs whose centroids must coincide: each device as its gate net and, where the gate is shared, its
# drain; "together" where both devices share one diffusion (the sense devices on the same gates stand apart)
CENTROIDS = [("inp", None, "inn", None, True), ("fp", None, "fn", None, True), ("sp", None, "sn", None, True),
             ("pgp", None, "pgn", None, False), ("ngp", None, "ngn", None, False),
             ("pfold", "fp", "pfold", "fn", False), ("nbot", "sp", "nbot", "sn", False),
             ("ctl", "sp", "ctl", "sn", False)]
CENTROID_TOLERANCE = 10


class Finger:
    """A gate across a diffusion: its net's label, whether gate and both sides share one net, its centre
    in nm and the labels of the nets on its two sides."""

    def __init__(self, name, dummy, centre=None, sides=()):
        self.name = name
        self.dummy = dummy
        self.centre = centre
        self.sides = sides

    def __repr__(self):
        return f"{self.name or '?'}{' (dummy)' if self.dummy else ''}"


def rows(gds):
    """Every diffusion of the top cell, as the fingers across it in order. A net takes its name from the
    labels that the layout's own connectivity reaches."""
    return [fingers for _, fingers in diffusions(gds)]


def diffusions(gds):
    """Every diffusion of the top cell, as its box and the fingers across it in order."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    if top is None:
        raise ValueError(f"{gds}: no cell")
    top.flatten(True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    diff = l2n.make_layer(layout.layer(65, 20), "diff")
    layers = {name: l2n.make_layer(layout.layer(*spec), name) for name, spec in CONDUCTORS.items()}
    capm = l2n.make_layer(layout.layer(89, 44), "capm")
    source_drain = diff - layers["poly"]
    order = ["li", "mcon", "met1", "via", "met2", "via2", "met3"]
    for name in ["poly", "li", "met1", "met2", "met3", "met4"]:
        l2n.connect(layers[name])
    l2n.connect(source_drain)
    l2n.connect(layers["licon"], layers["poly"])
    l2n.connect(layers["licon"], source_drain)
    l2n.connect(layers["licon"], layers["li"])
    for lower, upper in zip(order, order[1:]):
        l2n.connect(layers[lower], layers[upper])
    # a via3 on a MIM plate lands on the plate, not on the metal3 under it
    via3 = layers["via3"] - capm
    l2n.connect(layers["met3"], via3)
    l2n.connect(via3, layers["met4"])
    for name, number in LABELS.items():
        l2n.connect(layers[name], l2n.make_text_layer(layout.layer(number, 5), f"{name}.label"))
    l2n.extract_netlist()

    islands = db.Region(top.begin_shapes_rec(layout.layer(65, 20))).merged()
    poly = db.Region(top.begin_shapes_rec(layout.layer(66, 20))).merged()
    found = []
    for island in islands.each():
        gates = list((db.Region(island) & poly).each())
        # fingers stand across the diffusion, so they follow each other along their narrow side
        along_x = sum(gate.bbox().height() - gate.bbox().width() for gate in gates) >= 0
        fingers = []
        for gate in gates:
            box = gate.bbox()
            centre = box.center()
            step = db.Vector(box.width() // 2 + 50, 0) if along_x else db.Vector(0, box.height() // 2 + 50)
            nets = [l2n.probe_net(layers["poly"], centre)] + \
                [l2n.probe_net(source_drain, centre + sign * step) for sign in (-1, 1)]
            ids = {net.expanded_name() if net else None for net in nets}
            sides = tuple(net.name if net else None for net in nets[1:])
            finger = Finger(nets[0].name if nets[0] else None, len(ids) == 1 and None not in ids, (centre.x, centre.y),
                            sides)
            fingers.append((centre.x if along_x else centre.y, finger))
        found.append((island.bbox(), [finger for _, finger in sorted(fingers, key=lambda item: item[0])]))
    if not any(fingers for _, fingers in found):
        raise ValueError(f"{gds}: no transistors")
    return found


def exposed(found):
    """Fingers of matched devices that end a diffusion."""
    return sorted(fingers[end].name for fingers in found if fingers for end in (0, -1)
                  if fingers[end].name in MATCHED and not fingers[end].dummy)


def order(found, a, b):
    """The islands whose working fingers are all gated by a or all by b, left to right within each row of
    islands, as letters, and each device's centroid of fingers in nm from x = 0."""
    islands = []
    for box, fingers in found:
        gates = {finger.name for finger in fingers if not finger.dummy}
        if gates in ({a}, {b}):
            count = sum(1 for finger in fingers if not finger.dummy)
            islands.append((box.bottom, box.center().x, "A" if gates == {a} else "B", count))
    if not islands:
        raise ValueError(f"no island of {a} or {b}")
    lines = {}
    for bottom, x, letter, count in sorted(islands):
        lines.setdefault(bottom, []).append((x, letter, count))
    centroid = {}
    for letter in "AB":
        own = [(x, count) for _, x, other, count in islands if other == letter]
        centroid[letter] = sum(x * count for x, count in own) / sum(count for _, count in own) if own else None
    return ["".join(letter for _, letter, _ in sorted(line)) for line in lines.values()], centroid


def centroids(found, a, b, together=False):
    """The centroid (x, y) in nm of the working fingers of each of two devices. A device is (gate, drain):
    its fingers are those on its gate net with the drain on one side where a drain is given. With
    together, only diffusions that hold fingers of both devices count."""
    picked = {}
    for _, fingers in found:
        own = {key: [finger for finger in fingers if not finger.dummy and finger.name == key[0]
                     and (key[1] is None or key[1] in finger.sides)] for key in (a, b)}
        if together and not (own[a] and own[b]):
            continue
        for key in (a, b):
            picked.setdefault(key, []).extend(own[key])
    result = []
    for key in (a, b):
        if not picked.get(key):
            raise ValueError(f"no finger of {key}")
        points = [finger.centre for finger in picked[key]]
        result.append(tuple(sum(point[k] for point in points) / len(points) for k in (0, 1)))
    return result


def layer_region(layout, top, spec):
    """A layer's shapes, or every datatype of a layer but 5 and 44 where the datatype is EVERY."""
    number, datatype = spec
    region = db.Region()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer == number and (info.datatype == datatype or datatype is EVERY and info.datatype not in (5, 44)):
            region.insert(top.begin_shapes_rec(index))
    return region


def fill_room(layout, top, level, region):
    """The part of a region where the kit's fill could still draw a shape of the level: clear of the
    level's shapes and its block by the fill's distance, and wide enough for its smallest shape."""
    shapes, block, distance, smallest = FILL[level]
    taken = layer_region(layout, top, block)
    for spec in shapes:
        taken += layer_region(layout, top, spec)
    free = region - taken.sized(distance)
    return free.sized(-smallest // 2).sized(smallest // 2).merged()


def fill_gaps(gds, spine=None):
    """Where fill could land under a MIM, over a matched row (within spine nm of x = 0 where given) or over
    a resistor body: (kind, level) and the lower left corner in nm of each place."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    if top is None:
        raise ValueError(f"{gds}: no cell")
    mims = layer_region(layout, top, CAPM)
    if mims.is_empty():
        raise ValueError(f"{gds}: no capm")
    rows = db.Region([box for box, fingers in diffusions(gds)
                      if any(finger.name in MATCHED and not finger.dummy for finger in fingers)])
    if spine is not None:
        rows &= db.Region(db.Box(-spine, rows.bbox().bottom, spine, rows.bbox().top))
    regions = {"mim": mims, "row": rows, "resistor": layer_region(layout, top, (66, 13))}
    gaps = {}
    for kind, levels in COVERED.items():
        for level in levels:
            room = fill_room(layout, top, level, regions[kind])
            gaps[kind, level] = sorted((poly.bbox().left, poly.bbox().bottom) for poly in room.each())
    return gaps


def straddles(gds):
    """Edges of each layer inside or across a capm, as capm.and(layer).edges.not(capm.edges) finds them,
    each as its two end points in nm, lower left first."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    if top is None:
        raise ValueError(f"{gds}: no cell")

    capm = layer_region(layout, top, CAPM)
    if capm.is_empty():
        raise ValueError(f"{gds}: no capm")
    found = {}
    for name, specs in UNDER_CAPM.items():
        under = db.Region()
        for spec in specs:
            under += layer_region(layout, top, spec)
        edges = (capm & under.merged()).edges() - capm.edges()
        found[name] = sorted(tuple(sorted([(edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)])) for edge in edges.each())
    return found


def names(found):
    return [[finger.name for finger in fingers] for fingers in found]


def draw(script, target):
    subprocess.run([sys.executable, str(script), str(target)], check=True, capture_output=True)


def test_every_matched_row_ends_in_dummies(tmp_path):
    gds = tmp_path / "ota.gds"
    draw(ROOT / "layout" / "ota.py", gds)
    found = rows(gds)
    assert exposed(found) == []
    counts = {net: sum(1 for fingers in found for finger in fingers if finger.name == net and not finger.dummy)
              for net in MATCHED}
    assert counts == {net: sum(ota.SIZES[device][2] for device in devices) for net, devices in FINGERS.items()}
    inputs = next(fingers for fingers in names(found) if "inp" in fingers)
    assert len(inputs) == ota.SIZES["xcore.XM1"][2] + ota.SIZES["xcore.XM2"][2] + 2


def test_cascode_pairs_are_interdigitated(tmp_path):
    gds = tmp_path / "ota.gds"
    draw(ROOT / "layout" / "ota.py", gds)
    found = diffusions(gds)
    for a, b in (("pgp", "pgn"), ("ngp", "ngn")):
        letters, centroid = order(found, a, b)
        assert letters == ["ABBA"], (a, b, letters)
        assert abs(centroid["A"]) < 10 and abs(centroid["B"]) < 10, (a, b, centroid)


def test_matched_pairs_are_common_centroid(tmp_path):
    gds = tmp_path / "ota.gds"
    draw(ROOT / "layout" / "ota.py", gds)
    found = diffusions(gds)
    for gate_a, drain_a, gate_b, drain_b, together in CENTROIDS:
        first, second = centroids(found, (gate_a, drain_a), (gate_b, drain_b), together)
        assert all(abs(first[k] - second[k]) <= CENTROID_TOLERANCE for k in (0, 1)), (gate_a, gate_b, first, second)


def test_known_centroids(tmp_path):
    good, offset = tmp_path / "good.gds", tmp_path / "offset.gds"
    small_row(good, ["tail*", "inp", "inn", "inn", "inp", "tail*"])
    small_row(offset, ["tail*", "inp", "inn", "inp", "inn", "tail*"])
    first, second = centroids(diffusions(good), ("inp", None), ("inn", None))
    assert first == second == (290 + 440 * 2.5 + 75, 500)
    first, second = centroids(diffusions(offset), ("inp", None), ("inn", None))
    assert second[0] - first[0] == 440 and first[1] == second[1]
    first, second = centroids(diffusions(offset), ("inn", None), ("inp", None))
    assert second[0] - first[0] == -440


def test_centroids_of_a_missing_device_fail(tmp_path):
    row = tmp_path / "row.gds"
    small_row(row, ["tail*", "inp", "inn", "tail*"])
    with pytest.raises(ValueError):
        centroids(diffusions(row), ("inp", None), ("ngn", None))
    with pytest.raises(ValueError):
        centroids(diffusions(row), ("inp", None), ("inn", "fp"))


def test_copy_without_the_input_dummies_fails(tmp_path):
    shutil.copytree(ROOT / "layout", tmp_path / "layout", ignore=shutil.ignore_patterns("__pycache__"))
    with open(CASES / "layout_input_without_dummies.patch") as patch:
        subprocess.run(["patch", "-p1", "-s", "-d", str(tmp_path)], stdin=patch, check=True)
    gds = tmp_path / "ota.gds"
    draw(tmp_path / "layout" / "ota.py", gds)
    assert exposed(rows(gds)) == ["inn", "inp"]


def small_row(path, gates):
    """One diffusion with a finger per gate net, each gate brought out to a labelled strip of li. A name
    ending in * is a dummy, its gate tied to both sides."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("row")
    width = 290 + len(gates) * 440

    def box(layer, x0, y0, x1, y1):
        cell.shapes(layout.layer(*layer)).insert(db.Box(x0, y0, x1, y1))

    box((65, 20), 0, 0, width, 1000)
    for k, gate in enumerate(gates):
        x, y = 290 + k * 440, 1800 + 600 * k
        box((66, 20), x, -130, x + 150, y + 300)
        box((66, 20), x - 100, y, x + 250, y + 300)
        box((66, 44), x - 10, y + 65, x + 160, y + 235)
        box((67, 20), x - 100, y, width + 1000, y + 300)
        cell.shapes(layout.layer(67, 5)).insert(db.Text(gate.rstrip("*"), width + 900, y + 150))
        if gate.endswith("*"):
            box((66, 20), x, -700, x + 150, 0)
            box((66, 20), x - 100, -700, x + 250, -400)
            box((66, 44), x - 10, -635, x + 160, -465)
            for side in (k, k + 1):
                box((66, 44), 440 * side + 60, 100, 440 * side + 230, 270)
            box((67, 20), 440 * k + 60, -700, 440 * (k + 1) + 230, 300)
    layout.write(str(path))


def test_known_rows(tmp_path):
    good, left, right = tmp_path / "good.gds", tmp_path / "left.gds", tmp_path / "right.gds"
    small_row(good, ["tail*", "inp", "inn", "inn", "inp", "tail*"])
    small_row(left, ["inp", "inn", "inn", "inp", "tail*"])
    small_row(right, ["vdd*", "pfold", "pfold", "ngn"])
    assert names(rows(good)) == [["tail", "inp", "inn", "inn", "inp", "tail"]]
    assert exposed(rows(good)) == []
    assert exposed(rows(left)) == ["inp"]
    assert names(rows(right)) == [["vdd", "pfold", "pfold", "ngn"]]
    assert exposed(rows(right)) == ["ngn"]


def islands_row(path, letters):
    """Separate one-finger islands side by side, gated by A or B, each brought out to a labelled strip."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("row")

    def box(layer, x0, y0, x1, y1):
        cell.shapes(layout.layer(*layer)).insert(db.Box(x0, y0, x1, y1))

    for k, letter in enumerate(letters):
        x = k * 2000
        box((65, 20), x, 0, x + 730, 1000)
        box((66, 20), x + 290, -130, x + 440, 1800 + 600 * "AB".index(letter) + 300)
        y = 1800 + 600 * "AB".index(letter)
        box((66, 20), x + 190, y, x + 540, y + 300)
        box((66, 44), x + 280, y + 65, x + 450, y + 235)
        box((67, 20), x + 190, y, x + 540, y + 300)
    for k, letter in enumerate("AB"):
        y = 1800 + 600 * k
        box((67, 20), 0, y, len(letters) * 2000, y + 300)
        cell.shapes(layout.layer(67, 5)).insert(db.Text("pg" + "pn"[k], 100, y + 150))
    layout.write(str(path))


def test_order_of_islands_in_both_arrangements(tmp_path):
    good, bad = tmp_path / "good.gds", tmp_path / "bad.gds"
    islands_row(good, "ABBA")
    islands_row(bad, "ABAB")
    letters, centroid = order(diffusions(good), "pgp", "pgn")
    assert letters == ["ABBA"] and centroid["A"] == centroid["B"]
    letters, centroid = order(diffusions(bad), "pgp", "pgn")
    assert letters == ["ABAB"] and centroid["B"] - centroid["A"] == 2000
    letters, _ = order(diffusions(bad), "pgn", "pgp")
    assert letters == ["BABA"]
    with pytest.raises(ValueError):
        order(diffusions(good), "ngp", "ngn")


def test_a_matched_gate_that_is_not_tied_to_its_sides_is_no_dummy(tmp_path):
    row = tmp_path / "row.gds"
    small_row(row, ["fp", "pgp", "pgp", "fp*"])
    assert [finger.dummy for finger in rows(row)[0]] == [False, False, False, True]
    assert exposed(rows(row)) == ["fp"]


@pytest.mark.parametrize("check", ["rows", "straddles", "fill_gaps"])
@pytest.mark.parametrize("content", [None, b"", b"not a stream file\n" * 20])
def test_missing_or_garbled_gds_fails(tmp_path, content, check):
    gds = tmp_path / "ota.gds"
    if content is not None:
        gds.write_bytes(content)
    with pytest.raises((RuntimeError, ValueError)):
        {"rows": rows, "straddles": straddles, "fill_gaps": fill_gaps}[check](gds)


def test_gds_without_transistors_fails(tmp_path):
    gds = tmp_path / "empty.gds"
    layout = db.Layout()
    layout.create_cell("ota").shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(gds))
    with pytest.raises(ValueError):
        rows(gds)


def test_no_mim_straddles_a_lower_layer(tmp_path):
    gds = tmp_path / "ota.gds"
    draw(ROOT / "layout" / "ota.py", gds)
    layout = db.Layout()
    layout.read(str(gds))
    assert db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*CAPM))).count() == len(ota.CAPACITORS)
    assert straddles(gds) == {name: [] for name in UNDER_CAPM}


def test_copy_with_a_load_over_the_cascodes_fails(tmp_path):
    shutil.copytree(ROOT / "layout", tmp_path / "layout", ignore=shutil.ignore_patterns("__pycache__"))
    with open(CASES / "layout_load_over_cascodes.patch") as patch:
        subprocess.run(["patch", "-p1", "-s", "-d", str(tmp_path)], stdin=patch, check=True)
    gds = tmp_path / "ota.gds"
    draw(tmp_path / "layout" / "ota.py", gds)
    found = straddles(gds)
    assert all(found[name] for name in UNDER_CAPM), {name: len(edges) for name, edges in found.items()}


def test_copy_with_fill_under_a_load_fails(tmp_path):
    shutil.copytree(ROOT / "layout", tmp_path / "layout", ignore=shutil.ignore_patterns("__pycache__"))
    with open(CASES / "layout_fill_under_load.patch") as patch:
        subprocess.run(["patch", "-p1", "-s", "-d", str(tmp_path)], stdin=patch, check=True)
    gds = tmp_path / "ota.gds"
    draw(tmp_path / "layout" / "ota.py", gds)
    found = straddles(gds)
    assert [name for name in UNDER_CAPM if found[name]] == ["diff", "poly", "li", "met1"]


def test_no_fill_can_land_under_a_mim_or_over_a_matched_row(tmp_path):
    gds = tmp_path / "ota.gds"
    draw(ROOT / "layout" / "ota.py", gds)
    # the check stops at the spine: past it the rows lie under the columns, which a block would hide from
    # the extraction
    gaps = fill_gaps(gds, ota.SPINE)
    assert sorted(gaps) == sorted((kind, level) for kind, levels in COVERED.items() for level in levels)
    assert {key: places for key, places in gaps.items() if places} == {}


def mim_with_blocks(path, blocks, extra=()):
    """A 10 um capm at the origin over a matched-looking row elsewhere, with the given fill-block boxes
    (layer, datatype, box) and extra shapes."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("mims")
    cell.shapes(layout.layer(*CAPM)).insert(db.Box(0, 0, 10000, 10000))
    for layer, datatype, box in list(blocks) + list(extra):
        cell.shapes(layout.layer(layer, datatype)).insert(box)
    layout.write(str(path))
    return layout, cell


def test_known_fill_room(tmp_path):
    layout, cell = mim_with_blocks(tmp_path / "bare.gds", [])
    capm = db.Region(db.Box(0, 0, 10000, 10000))
    assert fill_room(layout, cell, "met1", capm).bbox() == db.Box(0, 0, 10000, 10000)
    layout, cell = mim_with_blocks(tmp_path / "half.gds", [(62, 24, db.Box(-1000, -1000, 5000, 11000))])
    assert fill_room(layout, cell, "met1", capm).bbox() == db.Box(5100, 0, 10000, 10000)
    assert fill_room(layout, cell, "met2", capm).bbox() == db.Box(0, 0, 10000, 10000)
    # a gap of the metal spacing between a block and a wire is too narrow for fill
    layout, cell = mim_with_blocks(tmp_path / "gap.gds", [(62, 24, db.Box(-1000, -1000, 5000, 11000))],
                                   [(68, 20, db.Box(5280, -1000, 11000, 11000))])
    assert fill_room(layout, cell, "met1", capm).is_empty()
    layout, cell = mim_with_blocks(tmp_path / "wide.gds", [(62, 24, db.Box(-1000, -1000, 5000, 11000))],
                                   [(68, 20, db.Box(5600, -1000, 11000, 11000))])
    assert fill_room(layout, cell, "met1", capm).bbox() == db.Box(5100, 0, 5500, 10000)


def test_known_fill_gaps(tmp_path):
    gds = tmp_path / "row.gds"
    small_row(gds, ["tail*", "inp", "inn", "tail*"])
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.top_cell()
    cell.shapes(layout.layer(*CAPM)).insert(db.Box(20000, 0, 30000, 10000))
    for level, (_, block, _, _) in FILL.items():
        if level != "met4":
            cell.shapes(layout.layer(*block)).insert(db.Box(19000, -1000, 31000, 11000))
    layout.write(str(gds))
    gaps = fill_gaps(gds)
    open_places = {key: places for key, places in gaps.items() if places}
    assert open_places == {("mim", "met4"): [(20000, 0)], ("row", "met3"): [(0, 0)], ("row", "met4"): [(0, 0)]}


def capm_over(path, spec):
    """Two 10 um capm squares: one over the end of a 10 x 2 um strip of the given layer, the other over a
    met2 plate, with a strip of the layer 1 um beside it."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("mims")

    def box(layer, x0, y0, x1, y1):
        cell.shapes(layout.layer(*layer)).insert(db.Box(x0, y0, x1, y1))

    box(CAPM, 0, 0, 10000, 10000)
    box(spec, 5000, 2000, 15000, 4000)
    box(CAPM, 30000, 0, 40000, 10000)
    box((69, 20), 29000, -1000, 41000, 11000)
    box(spec, 41000, 0, 45000, 10000)
    layout.write(str(path))


@pytest.mark.parametrize("layer, spec", [
    ("nwell", (64, 20)), ("diff", (65, 20)), ("diff", (23, 28)), ("tap", (65, 44)), ("poly", (66, 20)),
    ("poly", (28, 28)), ("li", (67, 20)), ("li", (67, 28)), ("li", (56, 28)), ("met1", (68, 20)),
    ("met1", (68, 0)), ("met1", (36, 28))])
def test_known_straddle(tmp_path, layer, spec):
    gds = tmp_path / "mims.gds"
    capm_over(gds, spec)
    expected = {name: [] for name in UNDER_CAPM}
    expected[layer] = [((5000, 2000), (5000, 4000)), ((5000, 2000), (10000, 2000)), ((5000, 4000), (10000, 4000))]
    assert straddles(gds) == expected


@pytest.mark.parametrize("spec", [(67, 5), (67, 44), (68, 5), (68, 44), (62, 24), (69, 20)])
def test_labels_cuts_and_blocks_under_capm_do_not_count(tmp_path, spec):
    gds = tmp_path / "mims.gds"
    capm_over(gds, spec)
    assert straddles(gds) == {name: [] for name in UNDER_CAPM}


def test_capm_check_without_capm_fails(tmp_path):
    gds = tmp_path / "bare.gds"
    layout = db.Layout()
    layout.create_cell("ota").shapes(layout.layer(65, 20)).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(gds))
    with pytest.raises(ValueError):
        straddles(gds)
