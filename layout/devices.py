# sky130 device rows, MIM units and vias for klayout.db layouts, in nanometres
from dataclasses import dataclass, field
from itertools import takewhile

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
}
LABEL_PURPOSE = 5

# row geometry
SD = 290            # source/drain stripe: 170 contact and 60 to the gate on each side
ENDCAP = 130        # poly past diffusion
BAR_GAP = 350       # diffusion to gate bar
BAR = 330           # gate bar height, contact and 80 of poly around it
TAP = 410           # tap height, contact and 120 of tap around it
TAP_GAP = 400       # tap to the nearest poly bar or diffusion
RISER = 305         # end of the diffusion to the centre of a gate riser
BREAK = 400         # diffusion break between islands
DUMMY_BREAK = 700   # diffusion break that leaves room for a riser beside a dummy
TRACK = 400         # metal2 track height
TRACK_PITCH = 700
WELL = 250          # n-well around p diffusion and n taps
IMPLANT = 130
STRIPE = 260        # metal1 over a source/drain stripe
SHARED = 7          # nets in a row above which tracks are shared
LATCHUP = 14000     # diffusion to its nearest tap, under the 15 um of LU.2 and LU.3


def snap(value):
    return int(round(value / 5.0)) * 5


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
        number = LAYERS[layer][0]
        self.cell.shapes(self.layout.layer(number, LABEL_PURPOSE)).insert(db.Text(text, x, y))


def column(start, stop, size, pitch):
    """Centres of as many cuts of this size as fit between start and stop, centred."""
    count = max(1, (stop - start - size) // pitch + 1)
    first = snap((start + stop - (count - 1) * pitch) / 2)
    return [first + n * pitch for n in range(count)]


def via1(canvas, x, y):
    canvas.square("via", x, y, 150)


def via2(canvas, x, y):
    canvas.square("via2", x, y, 200)


def via3(canvas, x, y):
    canvas.square("via3", x, y, 200)


@dataclass
class Island:
    """One diffusion: source/drain nets left to right, and the gate net of each finger between them."""
    nets: list
    gates: list
    l: int
    w: int
    dummy: bool = False


@dataclass
class Pin:
    net: str
    x0: int
    x1: int
    y0: int
    y1: int



@dataclass
class Row:
    """A row of fingers over its tap. The first gate net goes to the bar above, the second to the bar below.

    Each net but the tap's gets a metal2 track across the row, and the tap its own metal2 bar: these are
    the pins. A dummy island has gate, source and drain on the tap."""
    name: str
    kind: str
    body: str
    islands: list
    pins: list = field(default_factory=list)
    well: tuple = None
    plates: tuple = None

    def draw(self, layout):
        canvas = Canvas(layout, self.name)
        gates = list(dict.fromkeys(g for island in self.islands if not island.dummy for g in island.gates))
        assert len(gates) <= 2, f"{self.name}: a row takes two gate nets at most"
        below = len(gates) == 2 or any(island.dummy for island in self.islands)
        widest = max(island.w for island in self.islands)

        # heights
        bar_low = (TAP + TAP_GAP, TAP + TAP_GAP + BAR)
        bottom = (bar_low[1] if below else TAP) + (BAR_GAP if below else TAP_GAP)
        bar_high = (bottom + widest + BAR_GAP, bottom + widest + BAR_GAP + BAR)

        # finger positions: dummies, riser, active islands, riser, dummies
        x, stripes, fingers, spans, risers = 0, [], [], [], {}

        def place(island, x):
            left, sd = x, x + SD // 2
            for k, net in enumerate(island.nets):
                stripes.append((sd, net, island))
                if k < len(island.gates):
                    fingers.append((sd + SD // 2, island.gates[k], island))
                    sd += SD + island.l
            spans.append((left, sd + SD // 2, island))
            return sd + SD // 2

        lead = list(takewhile(lambda island: island.dummy, self.islands))
        tail = list(takewhile(lambda island: island.dummy, self.islands[::-1]))[::-1]
        active = self.islands[len(lead):len(self.islands) - len(tail)]
        for island in lead:
            x = place(island, x) + DUMMY_BREAK
        if lead:
            risers[gates[0]] = x - RISER
        else:
            risers[gates[0]] = x + 165
            x += 165 + RISER
        for n, island in enumerate(active):
            x = place(island, x + (BREAK if n else 0))
        if len(gates) == 2:
            risers[gates[1]] = x + RISER
        if tail:
            x += DUMMY_BREAK
            for island in tail:
                x = place(island, x)
        elif len(gates) == 2:
            x += RISER + 165
        right = x

        # tracks for every net that the tap does not carry, and room for a wire to each
        wanted = {}
        for sd, net, island in stripes:
            if net != self.body:
                low, high = wanted.get(net, (sd, sd))
                wanted[net] = (min(low, sd), max(high, sd))
        right = max(right, (len(wanted) + len(gates) + 2) * 2 * TRACK_PITCH)
        for net in gates:
            wanted[net] = (200, right - 200)

        # diffusion and implant
        for left, stop, island in spans:
            canvas.box("diff", left, bottom, stop, bottom + island.w)
        implant, tap_implant = ("nsdm", "psdm") if self.kind == "n" else ("psdm", "nsdm")
        canvas.box(implant, -IMPLANT, bottom - IMPLANT, right + IMPLANT, bottom + widest + IMPLANT)

        # a track each where there are few, so that each runs the whole row
        slots = []
        for net, (low, high) in sorted(wanted.items(), key=lambda item: item[1]):
            slot = next((nets for nets in slots if wanted[nets[-1]][1] + 700 <= low and len(wanted) > SHARED), None)
            if slot is None:
                slots.append(slot := [])
            slot.append(net)
        track_y = {}
        for k, nets in enumerate(slots):
            # each track reaches halfway to its neighbours, so that a wire can land anywhere along it
            cuts = [0] + [snap((wanted[a][1] + wanted[b][0]) / 2) for a, b in zip(nets, nets[1:])] + [right]
            y = bottom + k * TRACK_PITCH
            for n, net in enumerate(nets):
                x0, x1 = cuts[n] + (150 if n else 0), cuts[n + 1] - (150 if n < len(nets) - 1 else 0)
                canvas.box("met2", x0, y, x1, y + TRACK)
                self.pins.append(Pin(net, x0, x1, y, y + TRACK))
                track_y[net] = y

        # a second tap above everything where the diffusion is too tall for one
        taps = [0]
        if bottom + widest - TAP > LATCHUP:
            taps.append(max([bar_high[1]] + [y + TRACK for y in track_y.values()]) + TAP_GAP)

        # source and drain stripes
        for sd, net, island in stripes:
            contacts = column(bottom + 60, bottom + island.w - 60, 170, 340)
            for y in contacts:
                canvas.square("licon", sd, y, 170)
            li_low, li_high = contacts[0] - 165, contacts[-1] + 165
            if li_high - li_low < 400:
                li_low, li_high = li_low - 35, li_high + 35
            canvas.box("li", sd - 85, li_low, sd + 85, li_high)
            cuts = column(li_low, li_high, 170, 360)
            for y in cuts:
                canvas.square("mcon", sd, y, 170)
            low, high = min(li_low, cuts[0] - 145), max(li_high, cuts[-1] + 145)
            if net == self.body:
                low, high = 0, max(high, taps[-1] + TAP)
            elif net in track_y:
                high = max(high, track_y[net] + TRACK)
                via1(canvas, sd, track_y[net] + TRACK // 2)
            canvas.box("met1", sd - STRIPE // 2, low, sd + STRIPE // 2, high)

        # gates
        for x0, net, island in fingers:
            top = bottom + island.w + ENDCAP
            if island.dummy:
                centre = x0 + island.l // 2
                canvas.box("poly", x0, bar_low[1], x0 + island.l, top)
                canvas.box("poly", centre - 165, bar_low[0], centre + 165, bar_low[1])
                canvas.square("licon", centre, sum(bar_low) // 2, 170)
                canvas.box("npc", centre - 185, bar_low[0] - 20, centre + 185, bar_low[1] + 20)
                canvas.box("li", centre - 165, TAP // 2, centre + 165, bar_low[1] - 40)
            elif net == gates[0]:
                canvas.box("poly", x0, bottom - ENDCAP, x0 + island.l, bar_high[0])
            else:
                canvas.box("poly", x0, bar_low[1], x0 + island.l, top)
        for net, rx in risers.items():
            bar = bar_high if net == gates[0] else bar_low
            lefts = [x0 for x0, g, island in fingers if g == net and not island.dummy]
            rights = [x0 + island.l for x0, g, island in fingers if g == net and not island.dummy]
            canvas.box("poly", min(lefts + [rx - 165]), bar[0], max(rights + [rx + 165]), bar[1])
            centre = sum(bar) // 2
            canvas.square("licon", rx, centre, 170)
            canvas.box("npc", rx - 185, bar[0] - 20, rx + 185, bar[1] + 20)
            canvas.box("li", rx - 165, centre - 125, rx + 165, centre + 125)
            canvas.square("mcon", rx, centre, 170)
            y = track_y[net]
            canvas.box("met1", rx - STRIPE // 2, min(centre - 145, y), rx + STRIPE // 2, max(centre + 145, y + TRACK))
            via1(canvas, rx, y + TRACK // 2)

        # taps
        for y in taps:
            canvas.box("tap", 0, y, right, y + TAP)
            canvas.box(tap_implant, -IMPLANT, y - IMPLANT, right + IMPLANT, y + TAP + IMPLANT)
            cuts = column(120, right - 120, 170, 510)
            for x in cuts:
                canvas.square("licon", x, y + TAP // 2, 170)
                canvas.square("mcon", x, y + TAP // 2, 170)
            canvas.box("li", cuts[0] - 165, y + TAP // 2 - 85, cuts[-1] + 165, y + TAP // 2 + 85)
            canvas.box("met1", 0, y, right, y + TAP)
            for x in column(200, right - 200, 150, 510):
                via1(canvas, x, y + TAP // 2)
            canvas.box("met2", 0, y, right, y + TAP)
            self.pins.append(Pin(self.body, 0, right, y, y + TAP))
        self.cell = canvas.cell
        box = canvas.cell.bbox()
        if self.kind == "p":
            self.well = (-WELL, -WELL, right + WELL, max(bottom + widest, taps[-1] + TAP) + WELL)
            box += db.Box(*self.well)
        self.box = box
        return self


@dataclass
class Capacitors:
    """MIM units side by side, each on its own bottom plate, with both terminals brought up to metal2 pins.
    Wires on metal3 keep clear of the plates (Magic's 1.34 um), and the pins sit far enough above them."""
    name: str
    units: list           # (size, top net, bottom net)
    gap: int = 2000
    pins: list = field(default_factory=list)
    well: tuple = None
    plates: tuple = None      # the area that the plates cover

    def draw(self, layout):
        canvas = Canvas(layout, self.name)
        x = 200
        pin_low = max(size for size, _, _ in self.units) + 1500
        for size, top, bottom in self.units:
            # bottom plate, and its tab up to the pin
            canvas.box("capm", x, 0, x + size, size)
            canvas.box("met3", x - 200, -200, x + size + 200, size + 200)
            canvas.box("met3", x - 200, size, x + 800, pin_low + 1000)
            canvas.box("met2", x - 200, pin_low, x + 800, pin_low + 1000)
            self.pins.append(Pin(bottom, x - 200, x + 800, pin_low, pin_low + 1000))

            # top plate, its contacts, and a metal4 tab up to a landing clear of the plate
            canvas.box("met4", x + 100, 100, x + size - 100, size - 100)
            for cx in column(x + 200, x + size - 200, 200, 400):
                for cy in column(200, size - 200, 200, 400):
                    via3(canvas, cx, cy)
            canvas.box("met4", x + size - 1100, size - 200, x + size - 100, pin_low + 1000)
            canvas.box("met3", x + size - 1100, pin_low, x + size - 100, pin_low + 1000)
            via3(canvas, x + size - 800, pin_low + 500)
            via3(canvas, x + size - 400, pin_low + 500)
            canvas.box("met2", x + size - 1100, pin_low, x + size - 100, pin_low + 1000)
            self.pins.append(Pin(top, x + size - 1100, x + size - 100, pin_low, pin_low + 1000))
            x += size + 400 + self.gap
        self.cell = canvas.cell
        self.box = canvas.cell.bbox()
        self.plates = (0, 0, x - self.gap - 400, max(size for size, _, _ in self.units))
        return self
