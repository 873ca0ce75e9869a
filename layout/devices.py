# sky130 device rows, guard rings, MIM units and vias for klayout.db layouts, in nanometres
from dataclasses import dataclass, field

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20), "capm": (89, 44),
    "rpm": (86, 20), "polyres": (66, 13),
    # the kit's fill-block (waffle drop) layers, one for each level that chip-level fill writes
    "diff_block": (22, 24), "poly_block": (33, 24), "met1_block": (62, 24), "met2_block": (105, 52),
    "met3_block": (107, 24), "met4_block": (112, 4),
}
LABEL_PURPOSE = 5
METALS = ["li", "met1", "met2", "met3", "met4", "met5"]

# cut layer between two metals: size, spacing, and the enclosure that we keep in both metals
CUTS = {"li": ("mcon", 170, 190, 60), "met1": ("via", 150, 170, 85), "met2": ("via2", 200, 200, 85),
        "met3": ("via3", 200, 200, 90), "met4": ("via4", 800, 800, 310)}

# row geometry
SD = 290            # source/drain stripe: 170 contact and 60 to the gate on each side
ENDCAP = 130        # poly past diffusion
BAR_GAP = 350       # diffusion to gate bar
BAR = 330           # gate bar height, contact and 80 of poly around it
TAP = 410           # tap height, contact and 120 of tap around it
TAP_GAP = 400       # tap to the nearest poly bar or diffusion
BREAK = 400         # diffusion break between islands of one well
END = 600           # tap and tracks past the last diffusion, room for the tie to the body's track
WELL = 250          # n-well around p diffusion and n taps
WELL_BREAK = 2 * (END + WELL) + 1300    # between islands in wells of different nets
IMPLANT = 130
STRIPE = 260        # metal1 over a source/drain stripe
TRACK = 400         # metal2 track height unless the net carries more
TRACK_SPACE = 300
STACK_PITCH = 1000  # gate contacts along a bar
LATCHUP = 14000     # diffusion to its nearest tap, under the 15 um of LU.2 and LU.3
RING = 410          # guard ring width
RING_GAP = 600      # guard ring to what it encloses

# p+ poly resistor units (res_high_po), drawn as Magic reads them: the poly marker 66/13 spans the body,
# and Magic counts 0.08 um of each contact head into it, so the marked length is the schematic's l
HEAD = 2080         # poly past the marker at each end, one row of 0.19 x 2 um contact slots
SLOT = (190, 2000)
SLOT_SPACE = 520
RESISTOR_GAP = 800  # between the units of a row
RESISTOR_IMPLANT = 200


def snap(value):
    return int(round(value / 5.0)) * 5


def column(start, stop, size, pitch):
    """Centres of as many cuts of this size as fit between start and stop, centred."""
    count = max(1, (stop - start - size) // pitch + 1)
    first = snap((start + stop - (count - 1) * pitch) / 2)
    return [first + n * pitch for n in range(count)]


class Canvas:
    """A cell with boxes by layer name, in nanometres."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, size):
        half = size // 2
        self.box(layer, x - half, y - half, x + size - half, y + size - half)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(LAYERS[layer][0], LABEL_PURPOSE)).insert(db.Text(text, x, y))

    def cuts(self, lower, x0, y0, x1, y1):
        """An array of cuts from metal `lower` to the one above, filling the box that both metals cover."""
        cut, size, space, enclosure = CUTS[lower]
        for x in column(x0 + enclosure, x1 - enclosure, size, size + space):
            for y in column(y0 + enclosure, y1 - enclosure, size, size + space):
                self.square(cut, x, y, size)

    def stack(self, lower, upper, x0, y0, x1, y1):
        """Metal on every level from `lower` to `upper` over the box, with cut arrays between them."""
        levels = METALS[METALS.index(lower):METALS.index(upper) + 1]
        for metal in levels:
            self.box(metal, x0, y0, x1, y1)
        for metal in levels[:-1]:
            self.cuts(metal, x0, y0, x1, y1)


@dataclass
class Island:
    """One diffusion: source/drain nets left to right, and the gate net of each finger between them.
    A finger whose gate and both sides are on one net is a dummy."""
    nets: list
    gates: list
    l: int
    w: int
    body: str = None

    def dummy(self, k):
        return self.gates[k] == self.nets[k] == self.nets[k + 1]


@dataclass
class Level:
    """A metal2 track: the net over each half of the row (one net when both are the same)."""
    left: str
    right: str
    y0: int
    y1: int
    x0: int
    x1: int
    gap: tuple = None       # the inner ends of the two halves, when the nets differ

    def segments(self):
        if self.left == self.right:
            return [(self.left, self.x0, self.x1)]
        return [(self.left, self.x0, self.gap[0]), (self.right, self.gap[1], self.x1)]


@dataclass
class Row:
    """A row of fingers over its tap, symmetric about x = 0.

    Gates go to a poly bar above or below the diffusion, with contacts up to a metal2 track along the
    bar. `up` names the gate nets of the left half that go up; the right half takes their mirror images
    from `swap`. Every source/drain net gets a metal2 track across the diffusion, shared by a pair of
    nets when each sits on its own half. The tap carries no current: it is tied to its body's track
    at the ends, and the top level ties it to the supply."""
    name: str
    kind: str
    body: str
    islands: list
    up: set = field(default_factory=set)
    swap: dict = field(default_factory=dict)
    widths: dict = field(default_factory=dict)
    order: list = field(default_factory=list)
    axis: int = None        # the island centred on x = 0, when the row is not symmetric as a whole
    mirrored: bool = True   # False: `up` names gate nets on both halves alike, and any bar may land on either side
    up_islands: tuple = ()  # islands whose gates all go up, the others' down, in place of `up`
    tap_above: bool = False # a second tap above the row however short it is, for the same surroundings on both sides

    def mirror(self, net):
        return self.swap.get(net, net)

    def draw(self, layout):
        canvas = Canvas(layout, self.name)
        swap = self.mirror

        # islands left to right, in groups that share a well
        x, groups, stripes, fingers = 0, [], [], []
        for n, island in enumerate(self.islands):
            body = island.body or self.body
            if groups and groups[-1][0] == body:
                x += BREAK
                groups[-1][2] = n
            else:
                x += WELL_BREAK if groups and self.kind == "p" else (BREAK if groups else 0)
                groups.append([body, n, n])
            island.x0 = x
            sd = x + SD // 2
            for k, net in enumerate(island.nets):
                stripes.append([sd, net, island])
                if k < len(island.gates):
                    fingers.append([sd + SD // 2, island.gates[k], island, island.dummy(k)])
                    sd += SD + island.l
            island.x1 = x = sd + SD // 2
        if self.axis is None:
            shift = snap(x / 2)
        else:
            shift = snap((self.islands[self.axis].x0 + self.islands[self.axis].x1) / 2)
        for item in stripes + fingers:
            item[0] -= shift
        for island in self.islands:
            island.x0 -= shift
            island.x1 -= shift
        left_end, right_end = self.islands[0].x0, self.islands[-1].x1
        self.extent = (left_end - END, right_end + END)

        # which nets sit on which half
        halves = {}
        for sd, net, island in stripes:
            sides = halves.setdefault(net, set())
            sides.update(["left"] if sd < 0 else ["right"] if sd > 0 else ["left", "right"])
        levels, placed = [], set()
        for k, net in enumerate(self.order + [net for _, net, _ in stripes]):
            if net not in halves or (net in placed and k >= len(self.order)):
                continue
            partner = swap(net)
            if partner != net and halves[net] == {"left"} and halves.get(partner) == {"right"}:
                levels.append((net, partner))
                placed.update([net, partner])
            elif partner != net and halves[net] == {"right"} and halves.get(partner) == {"left"}:
                levels.append((partner, net))
                placed.update([net, partner])
            else:
                levels.append((net, net))
                placed.add(net)

        # heights
        widest = max(island.w for island in self.islands)
        bar_low = (TAP + TAP_GAP, TAP + TAP_GAP + BAR)
        bottom = bar_low[1] + BAR_GAP
        # tracks shorter than the diffusion sit in its middle, as far from the lower gate bar as from the upper
        heights = [max(self.widths.get(left, TRACK), self.widths.get(right, TRACK)) for left, right in levels]
        spare = widest - sum(heights) - TRACK_SPACE * (len(heights) - 1)
        y, self.levels, level_of = bottom + max(0, snap(spare / 2)), [], {}
        for left, right in levels:
            height = max(self.widths.get(left, TRACK), self.widths.get(right, TRACK))
            level = Level(left, right, y, y + height, *self.extent)
            if left != right:
                inner = [sd for sd, net, _ in stripes if net == left]
                level.gap = (max(inner) + 160, -max(inner) - 160)
            self.levels.append(level)
            level_of.setdefault(left, []).append(level)
            if right != left:
                level_of.setdefault(right, []).append(level)
            y += height + TRACK_SPACE
        tracks_top = y - TRACK_SPACE
        directions = {}
        for x0, net, island, dummy in fingers:
            if dummy:
                directions[id(island), x0] = "dummy"
            elif self.up_islands:
                index = next(k for k, other in enumerate(self.islands) if other is island)
                directions[id(island), x0] = "up" if index in self.up_islands else "down"
            else:
                mirrored = net if x0 < 0 or not self.mirrored else swap(net)
                directions[id(island), x0] = "up" if mirrored in self.up else "down"
        # gate bars, split where the nets of the two halves differ
        bars = {}
        for x0, net, island, dummy in fingers:
            direction = directions[id(island), x0]
            if direction != "dummy":
                side = "left" if x0 + island.l // 2 <= 0 else "right"
                key = (direction, net) if swap(net) == net and not self.up_islands else (direction, net, side)
                bars.setdefault(key, []).append((x0, island))
        spans = {"up": [], "down": []}
        for (direction, *_), group in bars.items():
            spans[direction].append((min(x0 for x0, _ in group), max(x0 + island.l for x0, island in group)))

        # a dummy takes its pad up where the nearest real finger of its island goes down, clear of that
        # bar, unless another bar of the row runs across it there
        dummy_pads, raised = [], set()
        for island in self.islands:
            own = [(x0, directions[id(island), x0]) for x0, _, other, _ in fingers if other is island]
            real = [(x0, direction) for x0, direction in own if direction != "dummy"]
            for x0, net, other, dummy in fingers:
                if other is not island or not dummy:
                    continue
                outer = -1 if x0 < (island.x0 + island.x1) / 2 else 1
                pad = (x0, x0 + island.l) if island.l >= 330 else \
                    (x0 + island.l - 330, x0 + island.l) if outer < 0 else (x0, x0 + 330)
                px = (pad[0] + pad[1]) // 2
                blocked = {direction for direction, found in spans.items()
                           if any(a < px < b for a, b in found)}
                upward = bool(real) and min(real, key=lambda item: abs(item[0] - x0))[1] == "down"
                if ("up" if upward else "down") in blocked and ("down" if upward else "up") not in blocked:
                    upward = not upward
                if upward:
                    raised.add((id(island), x0))
                dummy_pads.append(((x0, net, island, outer, pad, upward), px))
        has_up = "up" in directions.values() or bool(raised)
        top = max(bottom + widest, tracks_top)
        bar_high = None
        if has_up:
            start = max(bottom + widest + BAR_GAP, tracks_top + 335)
            bar_high = (start, start + BAR)
            top = bar_high[1]

        # diffusion and implant
        for island in self.islands:
            canvas.box("diff", island.x0, bottom, island.x1, bottom + island.w)
        implant, tap_implant = ("nsdm", "psdm") if self.kind == "n" else ("psdm", "nsdm")
        canvas.box(implant, left_end - IMPLANT, bottom - IMPLANT, right_end + IMPLANT, bottom + widest + IMPLANT)

        # tracks
        for level in self.levels:
            for net, x0, x1 in level.segments():
                canvas.box("met2", x0, level.y0, x1, level.y1)

        # source and drain stripes, each up to its own track
        self.stripes = []
        for sd, net, island in stripes:
            contacts = column(bottom + 60, bottom + island.w - 60, 170, 340)
            for cy in contacts:
                canvas.square("licon", sd, cy, 170)
            li_low, li_high = contacts[0] - 165, contacts[-1] + 165
            if li_high - li_low < 400:
                li_low, li_high = li_low - 35, li_high + 35
            canvas.box("li", sd - 85, li_low, sd + 85, li_high)
            cuts = column(li_low, li_high, 170, 360)
            for cy in cuts:
                canvas.square("mcon", sd, cy, 170)
            # every stripe runs up past all the tracks, so that each net of a pair sees the same metal
            low, high = min(li_low, cuts[0] - 145, bottom), max(li_high, cuts[-1] + 145, tracks_top)
            canvas.box("met1", sd - STRIPE // 2, low, sd + STRIPE // 2, high)
            for level in level_of[net]:
                canvas.cuts("met1", sd - STRIPE // 2, level.y0, sd + STRIPE // 2, level.y1)
            self.stripes.append((sd, net, island))

        self.bars = []
        for key, group in bars.items():
            direction, net = key[:2]
            bar = bar_high if direction == "up" else bar_low
            centre = sum(bar) // 2
            shared = len(key) == 2
            # contacts from the axis outwards, the same on both halves
            centres = sorted({x0 + island.l // 2 for x0, island in group}, key=abs)
            both = shared and min(centres) < 0 < max(centres)
            stacks = []
            for cx in centres:
                if both and (cx > 0 or 0 < -cx < STACK_PITCH // 2):
                    continue
                if (both or abs(cx) >= 400 or len(centres) == 1) and all(abs(cx - other) >= STACK_PITCH for other in stacks):
                    stacks.append(cx)
            if both:
                stacks += [-cx for cx in stacks if cx and -cx in centres]
            stacks.sort()
            for x0, island in group:
                if direction == "up":
                    canvas.box("poly", x0, bottom - ENDCAP, x0 + island.l, bar[0])
                else:
                    canvas.box("poly", x0, bar[1], x0 + island.l, bottom + island.w + ENDCAP)
            assert stacks, f"{self.name}: no room for a contact on the bar of {net}"
            x0 = min(min(x0 for x0, _ in group), stacks[0] - 165)
            x1 = max(max(x0 + island.l for x0, island in group), stacks[-1] + 165)
            canvas.box("poly", x0, bar[0], x1, bar[1])
            for cx in stacks:
                canvas.square("licon", cx, centre, 170)
                canvas.box("li", cx - 165, centre - 125, cx + 165, centre + 125)
                canvas.square("mcon", cx, centre, 170)
                canvas.box("met1", cx - 145, centre - 165, cx + 145, centre + 165)
                canvas.square("via", cx, centre, 150)
            track = (min(x0, stacks[0] - 200), max(x1, stacks[-1] + 200))
            if not shared:
                track = (track[0], stacks[-1] + 200) if key[2] == "left" else (stacks[0] - 200, track[1])
            canvas.box("met2", track[0], centre - TRACK // 2, track[1], centre + TRACK // 2)
            self.bars.append(Level(net, net, centre - TRACK // 2, centre + TRACK // 2, *track))
            self.bars[-1].side = key[2] if len(key) == 3 and self.mirrored and swap(net) != net else "both"
            self.bars[-1].direction = direction
            self.bars[-1].contacts = stacks
            self.bars[-1].poly = (x0, x1)
        for bar, direction in ((bar_low, "down"), (bar_high, "up")):
            contacts = [cx for level in self.bars if level.direction == direction for cx in level.contacts]
            contacts += [pad for (*_, upward), pad in dummy_pads if upward == (direction == "up")]
            if contacts:
                canvas.box("npc", min(contacts) - 185, bar[0] - 20, max(contacts) + 185, bar[1] + 20)
        for one in self.bars:
            for other in self.bars:
                if one is not other and one.direction == other.direction:
                    pair = f"{self.name}: {one.left} and {other.left}"
                    assert one.x1 + 300 <= other.x0 or other.x1 + 300 <= one.x0, f"{pair}: tracks overlap"
                    assert one.poly[1] + 210 <= other.poly[0] or other.poly[1] + 210 <= one.poly[0], f"{pair}: bars overlap"

        # dummies: gate to a pad of its own beside the bar, tied to the net on both its sides
        for (x0, net, island, outer, pad, upward), px in dummy_pads:
            bar = bar_high if upward else bar_low
            for level in self.bars:
                if level.direction == ("up" if upward else "down"):
                    assert not level.x0 - 400 < px < level.x1 + 400, f"{self.name}: a bar runs past the dummy at {px}"
            centre = sum(bar) // 2
            if upward:
                canvas.box("poly", x0, bottom - ENDCAP, x0 + island.l, bar[1])
            else:
                canvas.box("poly", x0, bar[0], x0 + island.l, bottom + island.w + ENDCAP)
            canvas.box("poly", pad[0], bar[0], pad[1], bar[1])
            canvas.square("licon", px, centre, 170)
            if net == (island.body or self.body) and not upward:
                canvas.box("li", px - 165, TAP // 2, px + 165, bar[1] - 40)
            else:
                sx = x0 - SD // 2 if outer < 0 else x0 + island.l + SD // 2
                canvas.box("li", min(px - 165, sx - 85), centre - 125, max(px + 165, sx + 85), centre + 125)
                reach = bottom + island.w - 400 if upward else bottom + 400
                canvas.box("li", sx - 85, min(centre, reach), sx + 85, max(centre, reach))

        # taps, one for each well, tied to their body's track at both ends
        self.rails, self.wells = [], []
        tap_rows = [0]
        if bottom + widest - TAP > LATCHUP or self.tap_above:
            tap_rows.append(top + TAP_GAP)
            top = tap_rows[-1] + TAP
        for body, first, last in groups:
            x0, x1 = self.islands[first].x0 - END, self.islands[last].x1 + END
            for ty in tap_rows:
                canvas.box("tap", x0, ty, x1, ty + TAP)
                canvas.box(tap_implant, x0 - IMPLANT, ty - IMPLANT, x1 + IMPLANT, ty + TAP + IMPLANT)
                cuts = column(x0 + 120, x1 - 120, 170, 510)
                for cx in cuts:
                    canvas.square("licon", cx, ty + TAP // 2, 170)
                    canvas.square("mcon", cx, ty + TAP // 2, 170)
                canvas.box("li", cuts[0] - 165, ty + TAP // 2 - 85, cuts[-1] + 165, ty + TAP // 2 + 85)
                canvas.box("met1", x0, ty, x1, ty + TAP)
                # a matched row's taps carry metal2 as well, the same screen above and below its bars; its
                # vias sit in the middle, clear of the supply stacks that the top level puts at the ends
                if self.tap_above:
                    middle = snap((x0 + x1) / 2)
                    canvas.box("met2", x0, ty, x1, ty + TAP)
                    canvas.cuts("met1", middle - 500, ty, middle + 500, ty + TAP)
                self.rails.append((body, db.Box(x0, ty, x1, ty + TAP)))
            for level in level_of.get(body, []):
                for tx in (x0 + 200, x1 - 200):
                    low, high = 0, max(level.y1, tap_rows[-1] + TAP)
                    canvas.box("met1", tx - STRIPE // 2, low, tx + STRIPE // 2, high)
                    canvas.cuts("met1", tx - STRIPE // 2, level.y0, tx + STRIPE // 2, level.y1)
                    if level.gap:
                        if tx < 0:
                            level.gap = (max(level.gap[0], tx + 200), level.gap[1])
                        else:
                            level.gap = (level.gap[0], min(level.gap[1], tx - 200))
                for net, sx0, sx1 in level.segments():
                    if net == body:
                        canvas.box("met2", min(sx0, x0), level.y0, max(sx1, x1), level.y1)
            if self.kind == "p":
                self.wells.append((body, db.Box(x0 - WELL, -WELL, x1 + WELL, top + WELL)))
                canvas.box("nwell", x0 - WELL, -WELL, x1 + WELL, top + WELL)
        for level in self.levels:
            if level.gap:
                assert level.gap[1] - level.gap[0] >= 300, f"{self.name}: the halves of {level.left} and {level.right} touch"

        self.cell = canvas.cell
        self.top = top
        self.box = canvas.cell.bbox()
        return self


def ring(canvas, box, kind):
    """A guard ring of tap around a box: p+ in the substrate, or n+ in an n-well. Returns its four sides."""
    x0, y0 = box.left - RING_GAP - RING, box.bottom - RING_GAP - RING
    x1, y1 = box.right + RING_GAP + RING, box.top + RING_GAP + RING
    implant = "psdm" if kind == "p" else "nsdm"
    sides = [db.Box(x0, y0, x1, y0 + RING), db.Box(x0, y1 - RING, x1, y1),
             db.Box(x0, y0, x0 + RING, y1), db.Box(x1 - RING, y0, x1, y1)]
    for side in sides:
        canvas.box("tap", side.left, side.bottom, side.right, side.top)
        canvas.box("li", side.left, side.bottom, side.right, side.top)
        canvas.box("met1", side.left, side.bottom, side.right, side.top)
    for side in sides[:2]:
        for cx in column(x0 + 120, x1 - 120, 170, 510):
            canvas.square("licon", cx, side.center().y, 170)
            canvas.square("mcon", cx, side.center().y, 170)
    for side in sides[2:]:
        for cy in column(y0 + RING + 170, y1 - RING - 170, 170, 510):
            canvas.square("licon", side.center().x, cy, 170)
            canvas.square("mcon", side.center().x, cy, 170)
    outer = db.Box(x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    inner = db.Box(x0 + RING + IMPLANT, y0 + RING + IMPLANT, x1 - RING - IMPLANT, y1 - RING - IMPLANT)
    region = db.Region(outer) - db.Region(inner)
    for piece in region.each():
        canvas.cell.shapes(canvas.layout.layer(*LAYERS[implant])).insert(piece)
    if kind == "n":
        canvas.box("nwell", x0 - WELL, y0 - WELL, x1 + WELL, y1 + WELL)
    return sides


def capacitor(canvas, x, y, size):
    """One MIM unit with its lower left corner at (x, y): the bottom plate on metal3 and the top plate
    brought up to metal4 over it. Returns the metal3 plate and the metal4 plate."""
    canvas.box("capm", x, y, x + size, y + size)
    canvas.box("met3", x - 200, y - 200, x + size + 200, y + size + 200)
    canvas.box("met4", x + 100, y + 100, x + size - 100, y + size - 100)
    for cx in column(x + 200, x + size - 200, 200, 400):
        for cy in column(y + 200, y + size - 200, 200, 400):
            canvas.square("via3", cx, cy, 200)
    return db.Box(x - 200, y - 200, x + size + 200, y + size + 200), db.Box(x + 100, y + 100, x + size - 100, y + size - 100)


@dataclass
class ResistorRow:
    """Vertical res_high_po units side by side, symmetric about x = 0: (top net, bottom net) of each unit,
    left to right. A unit with one net at both heads is a dummy, its heads joined over its body. Each head
    carries a metal1 stripe through the tracks on its side, with vias to its own net's track."""
    name: str
    units: list
    w: int
    l: int
    swap: dict = field(default_factory=dict)
    widths: dict = field(default_factory=dict)
    order: list = field(default_factory=list)

    def draw(self, layout):
        canvas = Canvas(layout, self.name)
        pitch = self.w + RESISTOR_GAP
        count = len(self.units)
        height = self.l + 2 * HEAD
        xs = [snap(k * pitch - (count * pitch - RESISTOR_GAP) / 2) for k in range(count)]

        # bodies, heads and their implants
        for x in xs:
            canvas.box("poly", x, 0, x + self.w, height)
            canvas.box("polyres", x, HEAD, x + self.w, HEAD + self.l)
            for y0 in (0, height - HEAD - 80):
                y1 = y0 + HEAD + 80
                for sx in column(x + 80, x + self.w - 80, SLOT[0], SLOT[0] + SLOT_SPACE):
                    canvas.box("licon", sx - SLOT[0] // 2, y0 + 80, sx - SLOT[0] // 2 + SLOT[0], y0 + 80 + SLOT[1])
                canvas.box("li", x, y0, x + self.w, y1)
                for cx in column(x + 60, x + self.w - 60, 170, 360):
                    for cy in column(y0 + 60, y1 - 60, 170, 360):
                        canvas.square("mcon", cx, cy, 170)
        left, right = xs[0], xs[-1] + self.w
        for layer, grow in (("rpm", RESISTOR_IMPLANT), ("psdm", RESISTOR_IMPLANT), ("npc", 95)):
            canvas.box(layer, left - grow, -grow, right + grow, height + grow)

        # tracks: the top heads' nets stacked upwards from their heads, the bottom heads' downwards
        heads = [[(x, unit[0]) for x, unit in zip(xs, self.units) if unit[0] != unit[1]],
                 [(x, unit[1]) for x, unit in zip(xs, self.units)]]
        self.levels, level_of = [], {}
        for end, start, sign in ((0, height - HEAD - 80, 1), (1, HEAD + 80, -1)):
            nets = list(dict.fromkeys(net for _, net in heads[end]))
            nets = [net for net in self.order if net in nets] + [net for net in nets if net not in self.order]
            y = start
            for net in nets:
                if (end, net) in level_of:
                    continue
                partner = self.swap.get(net, net)
                xs_of = {name: [x for x, other in heads[end] if other == name] for name in (net, partner)}
                size = max(self.widths.get(net, TRACK), self.widths.get(partner, TRACK))
                y0, y1 = (y, y + size) if sign > 0 else (y - size, y)
                if partner != net and xs_of[partner] and max(xs_of[net]) < 0 < min(xs_of[partner]):
                    inner = max(xs_of[net]) + self.w + 160
                    level = Level(net, partner, y0, y1, min(xs_of[net]) - 160, -min(xs_of[net]) + 160, (inner, -inner))
                else:
                    level = Level(net, net, y0, y1, min(xs_of[net]) - 160, max(xs_of[net]) + self.w + 160)
                self.levels.append(level)
                level_of[end, level.left] = level_of[end, level.right] = level
                y += sign * (size + TRACK_SPACE)
            if end == 0:
                self.top = y - TRACK_SPACE
            else:
                self.bottom = y + TRACK_SPACE
        for level in self.levels:
            for net, x0, x1 in level.segments():
                canvas.box("met2", x0, level.y0, x1, level.y1)

        # head stripes, each with vias to its own track only
        for x, (upper, lower) in zip(xs, self.units):
            if upper != lower:
                level = level_of[0, upper]
                canvas.box("met1", x, min(level.y0, height - HEAD - 80), x + self.w, max(level.y1, height))
                canvas.cuts("met1", x, level.y0, x + self.w, level.y1)
            else:
                canvas.box("met1", x, 0, x + self.w, height)
            level = level_of[1, lower]
            canvas.box("met1", x, min(level.y0, 0), x + self.w, max(level.y1, HEAD + 80))
            canvas.cuts("met1", x, level.y0, x + self.w, level.y1)

        self.bars, self.rails, self.wells = [], [], []
        self.extent = (left - RESISTOR_IMPLANT, right + RESISTOR_IMPLANT)
        self.cell = canvas.cell
        self.box = canvas.cell.bbox()
        return self
