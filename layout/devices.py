# Device drawing for lwt_gm

import math

import klayout.db as db

# sky130 drawing layers (GDS layer, datatype)
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "lvtn": (125, 44), "capm": (89, 44), "rpm": (86, 20),
    "polyres": (66, 13),
    "met1_label": (68, 5), "met2_label": (69, 5), "met3_label": (70, 5), "met4_label": (71, 5),
    "met1_pin": (68, 16), "met2_pin": (69, 16), "met3_pin": (70, 16), "met4_pin": (71, 16),
}

# all sizes in nm (database unit 1 nm)
SD = 360          # source/drain column: licon 170 and 95 to each gate
BUS_H = 300       # met2 bus: via2 200 with 50 above and below
BUS_PITCH = 500
TRACK_W = 340     # met3 track: via2 200 with 70 each side
TRACK_PITCH = 700
TAP_GAP = 400     # diffusion to its tap column


def snap(value):
    """The nearest point of the kit's 5 nm grid, rounding halves up so that a cut keeps its size."""
    return 5 * math.floor(value / 5 + 0.5)


class Drawing:
    """A cell being drawn, with one shape call for every layer."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.layer = {key: layout.layer(*value) for key, value in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.layer[layer]).insert(db.Box(x1, y1, x2, y2))

    def label(self, metal, text, x, y):
        self.cell.shapes(self.layer[metal + "_label"]).insert(db.Text(text, db.Trans(snap(x), snap(y))))

    def pin(self, metal, text, x1, y1, x2, y2):
        self.box(metal, x1, y1, x2, y2)
        self.box(metal + "_pin", x1, y1, x2, y2)
        self.label(metal, text, (x1 + x2) / 2, (y1 + y2) / 2)


def cuts(start, stop, size, space, margin):
    """Centres of as many cuts as fit between start and stop, centred."""
    room = stop - start - 2 * margin
    count = max(1, (room + space) // (size + space))
    used = count * size + (count - 1) * space
    first = start + (stop - start - used) / 2 + size / 2
    return [first + i * (size + space) for i in range(int(count))]


# ---- contacts and vias ------------------------------------------------------

def licons(d, x, y1, y2):
    """A column of licons on x between y1 and y2 with li over them; returns li's extent."""
    centres = cuts(y1, y2, 170, 170, 0)
    for y in centres:
        d.box("licon", x - 85, y - 85, x + 85, y + 85)
    low, high = centres[0] - 85 - 80, centres[-1] + 85 + 80
    d.box("li", x - 85, low, x + 85, high)
    return low, high


def mcons(d, x, y1, y2):
    """A column of mcons on li between y1 and y2; returns the centres."""
    centres = cuts(y1, y2, 170, 190, 0)
    for y in centres:
        d.box("mcon", x - 85, y - 85, x + 85, y + 85)
    return centres


def via1(d, x, y):
    d.box("via1", x - 75, y - 75, x + 75, y + 75)


def via2(d, x, y):
    d.box("via2", x - 100, y - 100, x + 100, y + 100)


def via3(d, x, y):
    d.box("via3", x - 100, y - 100, x + 100, y + 100)


def via23(d, x, y):
    """met2 to met3 at a point."""
    d.box("met2", x - 200, y - 150, x + 200, y + 150)
    via2(d, x, y)
    d.box("met3", x - 170, y - 170, x + 170, y + 170)


def via34(d, x, y):
    """met3 to met4 at a point."""
    d.box("met3", x - 170, y - 200, x + 170, y + 200)
    via3(d, x, y)
    d.box("met4", x - 170, y - 170, x + 170, y + 170)


# ---- transistor rows ----------------------------------------------------------

KINDS = {
    "nfet": {"implant": "nsdm", "tap": "psdm", "well": False, "lvt": False},
    "pfet": {"implant": "psdm", "tap": "nsdm", "well": True, "lvt": False},
    "pfet_lvt": {"implant": "psdm", "tap": "nsdm", "well": True, "lvt": True},
}


class Island:
    """One diffusion of fingers, columns c0 g0 c1 g1 ... cn by net, w and l in um."""

    def __init__(self, w, l, columns, gates):
        assert len(columns) == len(gates) + 1
        self.w, self.l = round(w * 1000), round(l * 1000)
        self.columns, self.gates = columns, gates

    @property
    def width(self):
        return len(self.columns) * SD + len(self.gates) * self.l

    def column_x(self, i):
        return i * (SD + self.l) + SD / 2

    def gate_x(self, i):
        return (i + 1) * SD + i * self.l + self.l / 2


class Row:
    """Islands of one device kind side by side, a tap column between and beside them.

    Every gate is contacted above its diffusion. Each gate and column reaches
    its net's met2 bus on met1: nets in `up` above the row, the others below.
    The buses run from the row's left end to the x given for each net, where
    the cell's met3 track of that net picks them up. `extra_up` and
    `extra_down` add buses that carry no device pin of the row (for a
    resistor drawn beside it).
    """

    def __init__(self, kind, islands, up, body, extra_up=(), extra_down=(), reach_left=0):
        self.kind, self.islands, self.body = kind, islands, body
        self.up = set(up) | set(extra_up)
        pins = [net for island in islands for net in island.gates + island.columns]
        self.top_nets = [net for net in dict.fromkeys(pins + list(extra_up)) if net in self.up]
        self.bottom_nets = [net for net in dict.fromkeys(pins + list(extra_down)) if net not in self.up and net != body] + [body]
        self.reach_left = round(reach_left * 1000)
        self.w = max(island.w for island in islands)

    @property
    def nets(self):
        return self.top_nets + self.bottom_nets

    def island_x(self):
        """Left edge of each island, with the row's first tap column at x = 0."""
        x, places = SD + TAP_GAP, []
        for island in self.islands:
            places.append(x)
            x += island.width + TAP_GAP + SD + TAP_GAP
        return places

    @property
    def width(self):
        last = self.islands[-1]
        return self.island_x()[-1] + last.width + TAP_GAP + SD

    def bus_y(self, net):
        """Centre of net's met2 bus against the diffusion's bottom edge."""
        if net in self.top_nets:
            return self.w + 900 + BUS_PITCH * self.top_nets.index(net)
        return -600 - BUS_PITCH * self.bottom_nets.index(net)

    @property
    def top(self):
        return self.bus_y(self.top_nets[-1]) + BUS_H / 2 if self.top_nets else self.w + 600

    @property
    def bottom(self):
        return self.bus_y(self.bottom_nets[-1]) - BUS_H / 2

    def draw(self, d, x0, y0, bus_end):
        """Draw with the first tap's left edge at x0 and the diffusions' bottom at y0.

        bus_end gives each net's bus its right end (absolute). Returns {net: bus centre y}.
        """
        kind = KINDS[self.kind]
        places = self.island_x()
        for place, island in zip(places, self.islands):
            self._island(d, kind, x0 + place, y0, island)

        # taps between and beside the islands, each as tall as its taller neighbour
        heights = [island.w for island in self.islands]
        taps = [(x0 + SD / 2, heights[0])]
        for i, (place, island) in enumerate(zip(places, self.islands)):
            taps.append((x0 + place + island.width + TAP_GAP + SD / 2, max(heights[i:i + 2])))
        for x, height in taps:
            d.box("tap", x - SD / 2, y0, x + SD / 2, y0 + height)
            d.box(kind["tap"], x - SD / 2 - 125, y0 - 125, x + SD / 2 + 125, y0 + height + 125)
            low, high = licons(d, x, y0 + 120, y0 + height - 120)
            centres = mcons(d, x, low, high)
            self._strip(d, x, centres[-1] + 85 + 60, y0 + self.bus_y(self.body))
        if kind["well"]:
            d.box("nwell", x0 - 250, y0 - 250, x0 + self.width + 250, y0 + self.w + 250)
        if kind["lvt"]:
            d.box("lvtn", x0 + SD + TAP_GAP - 180, y0 - 180, x0 + self.width - SD - TAP_GAP + 180, y0 + self.w + 500)

        # met2 buses
        buses = {}
        for net in self.nets:
            y = y0 + self.bus_y(net)
            d.box("met2", x0 - self.reach_left - 150, y - BUS_H / 2, bus_end[net], y + BUS_H / 2)
            buses[net] = y
        return buses

    def _island(self, d, kind, x0, y0, island):
        w, l = island.w, island.l
        d.box("diff", x0, y0, x0 + island.width, y0 + w)
        d.box(kind["implant"], x0 - 125, y0 - 125, x0 + island.width + 125, y0 + w + 125)

        # gates, contacted above the diffusion
        for i, net in enumerate(island.gates):
            x = x0 + island.gate_x(i)
            d.box("poly", x - l / 2, y0 - 130, x + l / 2, y0 + w + 500)
            d.box("licon", x - 85, y0 + w + 250, x + 85, y0 + w + 420)
            d.box("li", x - 85, y0 + w + 170, x + 85, y0 + w + 500)
            d.box("mcon", x - 85, y0 + w + 250, x + 85, y0 + w + 420)
            start = y0 + w + 190 if net in self.up else y0 + w + 480
            self._strip(d, x, start, y0 + self.bus_y(net))
        d.box("npc", x0 + island.gate_x(0) - l / 2 - 100, y0 + w + 150,
              x0 + island.gate_x(len(island.gates) - 1) + l / 2 + 100, y0 + w + 520)

        # source and drain columns
        for i, net in enumerate(island.columns):
            x = x0 + island.column_x(i)
            low, high = licons(d, x, y0 + 40, y0 + w - 40)
            centres = mcons(d, x, low, high)
            start = centres[0] - 85 - 60 if net in self.up else centres[-1] + 85 + 60
            self._strip(d, x, start, y0 + self.bus_y(net))

    def _strip(self, d, x, y_from, y_bus):
        """met1 from y_from to the bus at y_bus, with its via1."""
        end = y_bus + (160 if y_bus > y_from else -160)
        d.box("met1", x - 130, y_from, x + 130, end)
        via1(d, x, y_bus)


# ---- capacitors and resistors -------------------------------------------------

def mim(d, x0, y0, w, l):
    """sky130_fd_pr__cap_mim_m3_1 of w x l um with its lower left capm corner at (x0, y0).

    The bottom plate (met3) reaches 1 um beyond capm on every side; the top plate
    is met4 over a via3 array. Returns the met3 and met4 boxes.
    """
    w, l = round(w * 1000), round(l * 1000)
    d.box("capm", x0, y0, x0 + w, y0 + l)
    d.box("met3", x0 - 1000, y0 - 1000, x0 + w + 1000, y0 + l + 1000)
    for x in cuts(x0 + 200, x0 + w - 200, 200, 400, 0):
        for y in cuts(y0 + 200, y0 + l - 200, 200, 400, 0):
            via3(d, x, y)
    d.box("met4", x0 + 100, y0 + 100, x0 + w - 100, y0 + l - 100)
    return (x0 - 1000, y0 - 1000, x0 + w + 1000, y0 + l + 1000), (x0 + 100, y0 + 100, x0 + w - 100, y0 + l - 100)


def res_high_po(d, x0, y0, w, l):
    """sky130_fd_pr__res_high_po, w wide, l long (um), running up from (x0, y0).

    Each head is 2.16 um of contacted poly, and Magic reports the body's
    length as l. Returns the li pads (x1, y1, x2, y2).
    """
    w, body = round(w * 1000), round(l * 1000)
    head = 2160
    top = y0 + 2 * head + body
    d.box("poly", x0, y0, x0 + w, top)
    d.box("polyres", x0, y0 + head, x0 + w, y0 + head + body)
    d.box("rpm", x0 - 200, y0 - 200, x0 + w + 200, top + 200)
    d.box("psdm", x0 - 110, y0 - 110, x0 + w + 110, top + 110)
    d.box("npc", x0 - 95, y0 - 95, x0 + w + 95, top + 95)
    pads = []
    for y1 in (y0, y0 + head + body):
        # slot licons, 0.19 x 2.0 um, across the head
        yc = y1 + head / 2
        for x in cuts(x0, x0 + w, 190, 210, 80):
            d.box("licon", x - 95, yc - 1000, x + 95, yc + 1000)
        pad = (x0, yc - 1080, x0 + w, yc + 1080)
        d.box("li", *pad)
        pads.append(pad)
    return pads
