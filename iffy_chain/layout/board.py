"""The board of a row cell's routing: shapes by layer with the spacing each needs, and the shapes of contacts,
vias and wires that the wiring plans and the drafting routers both draw."""

from dataclasses import dataclass

from .geometry import Rect

M1, M2 = "Metal1", "Metal2"
EDGE = "<edge>"


class LayoutError(RuntimeError):
    pass


@dataclass
class Shape:
    rect: Rect
    net: str
    wide: bool = False
    virtual: bool = False  # room kept free for the block's router; never drawn


class Board:
    """Shapes placed so far, by layer, with the spacing each layer needs, binned for quick look-up.

    It holds same-layer spacing on Metal1, Metal2, Via1, Cont and GatPoly, and the wide-metal
    spacing next to the rails. Everything else (gate contacts against Activ, enclosures) is kept by
    construction, and signoff's drc is the judge of the finished cell."""

    BIN = 1000

    def __init__(self, rules):
        self.rules = rules
        self.layers = {name: [] for name in (M1, M2, "Via1", "Cont", "GatPoly")}
        self.bins = {name: {} for name in self.layers}
        self.space = {M1: rules["M1_b"], M2: rules["M2_b"], "Via1": rules["V1_b"],
                      "Cont": rules["Cnt_b"], "GatPoly": rules["Gat_b"]}
        self.reach = max(rules["M1_e"], *self.space.values())

    def keys(self, rect, margin=0):
        low_x, high_x = (rect.x0 - margin) // self.BIN, (rect.x1 + margin) // self.BIN
        low_y, high_y = (rect.y0 - margin) // self.BIN, (rect.y1 + margin) // self.BIN
        return [(x, y) for x in range(low_x, high_x + 1) for y in range(low_y, high_y + 1)]

    def near(self, layer, rect):
        seen, found = set(), []
        for key in self.keys(rect, self.reach):
            for shape in self.bins[layer].get(key, ()):
                if id(shape) not in seen:
                    seen.add(id(shape))
                    found.append(shape)
        return found

    def gap_needed(self, layer, first, second):
        if first.net != second.net:
            return self.rules["M1_e"] if (first.wide or second.wide) else self.space[layer]
        return self.space[layer] if layer in ("Cont", "Via1") else 0

    def too_close(self, layer, first, second):
        gap = first.rect.distance(second.rect)
        if first.net == second.net:
            return 0 < gap < self.gap_needed(layer, first, second)
        return gap < self.gap_needed(layer, first, second)

    def clear(self, layer, rect, net):
        return self.conflict(layer, rect, net) is None

    def conflict(self, layer, rect, net, ignore=()):
        """The first shape that the rectangle would stand too close to, or None; nets in ignore are passed over."""
        probe = Shape(rect, net)
        for shape in self.near(layer, rect):
            if shape.net not in ignore and self.too_close(layer, probe, shape):
                return shape
        return None

    def all_clear(self, shapes):
        return all(self.clear(layer, shape.rect, shape.net) for layer, shape in shapes)

    def add(self, layer, rect, net, wide=False, virtual=False):
        shape = Shape(rect, net, wide, virtual)
        self.layers[layer].append(shape)
        for key in self.keys(rect):
            self.bins[layer].setdefault(key, []).append(shape)
        return shape

    def add_all(self, shapes):
        for layer, shape in shapes:
            self.add(layer, shape.rect, shape.net, shape.wide, shape.virtual)

    def shapes(self, net, layer, drawn=True):
        return [shape.rect for shape in self.layers[layer] if shape.net == net and not (drawn and shape.virtual)]


@dataclass
class Terminal:
    net: str
    kind: str  # bottom, top or gate
    x: int
    column: int
    low: int = 0  # where its contact may sit: a gate's span in the gap, a diffusion's up its strip
    high: int = 0
    reach: int = None  # gate of a lone or split device: its poly runs from the pad to this y
    devices: tuple = ()  # a gate's devices in its column


class Channel:
    """Shapes of one row cell's routing: contact rows at the strip edges, the tracks between them."""

    def __init__(self, row, width):
        self.rules, self.width, self.height, self.slot = row.rule, width, row.height, row.slot
        self.n_row, self.p_row = row.n_row, row.p_row  # rail-side contact rows
        self.tracks, self.pin_clearance = row.tracks, row.pin_clearance

    def wire(self, layer, x0, y0, x1, y1, net):
        """A wire of the layer's width from point to point; one point gives a square."""
        half = self.rules["M1_a" if layer == M1 else "M2_a"] // 2
        return (layer, Shape(Rect(min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half), net))

    def m1(self, x0, y0, x1, y1, net):
        return self.wire(M1, x0, y0, x1, y1, net)

    def diffusion_contact(self, x, y, net):
        rule = self.rules
        cut = rule["Cnt_a"]
        return [("Cont", Shape(Rect.centred(x, y, cut, cut), net)),
                (M1, Shape(Rect.centred(x, y, cut, cut + 2 * rule["M1_c1"]), net))]

    def gate_contact(self, x, y, net, reach=None):
        rule = self.rules
        cut = rule["Cnt_a"]
        pad = cut + 2 * rule["Cnt_d"]
        shapes = [("Cont", Shape(Rect.centred(x, y, cut, cut), net)),
                  (M1, Shape(Rect.centred(x, y, cut + 2 * rule["M1_c1"], cut), net)),
                  ("GatPoly", Shape(Rect.centred(x, y, pad, pad), net))]
        if reach is not None:
            half = rule["Gat_a"] // 2
            shapes.append(("GatPoly", Shape(Rect(x - half, min(y, reach), x + half, max(y, reach)), net)))
        return shapes

    def via(self, x, y, net, upright=True, virtual=False):
        """Via1 with its Metal1 pad and Metal2 landing; upright puts the long enclosure along y."""
        rule = self.rules
        cut = rule["V1_a"]
        pad = (cut + 2 * rule["V1_c"], cut + 2 * rule["V1_c1"])
        landing = (max(cut + 2 * rule["M2_c"], rule["M2_a"]), cut + 2 * rule["M2_c1"])
        if not upright:
            pad, landing = pad[::-1], landing[::-1]
        return [(M1, Shape(Rect.centred(x, y, *pad), net)),
                ("Via1", Shape(Rect.centred(x, y, cut, cut), net, virtual=virtual)),
                (M2, Shape(Rect.centred(x, y, *landing), net, virtual=virtual))]

    def branch(self, net, x, row, y, layer):
        """A diffusion contact on its row joined to the trunk at y: Metal1, or Metal2 with a Via1 at each end."""
        if layer == M1:
            return (net, M1, x, row, y), [self.m1(x, row, x, y, net)]
        return (net, M2, x, row, y), [*self.via(x, row, net), *self.via(x, y, net), self.jumper(x, row, x, y, net)]

    def piece(self, net, layer, left, right, y):
        """A stretch of trunk as a part: Metal1, or a horizontal Metal2 hop with a Via1 at each end."""
        if layer == M1:
            return (net, M1, left, right, y), [self.m1(left, y, right, y, net)]
        return (net, M2, left, right, y), [*self.via(left, y, net, upright=False), *self.via(right, y, net, upright=False),
                                           self.jumper(left, y, right, y, net)]

    def jumper(self, x0, y0, x1, y1, net):
        """Metal2 along a row or up a column, reaching a via landing past each end."""
        half, landing = self.rules["M2_a"] // 2, self.rules["V1_a"] // 2 + self.rules["M2_c1"]
        along, across = (landing, half) if y0 == y1 else (half, landing)
        return (M2, Shape(Rect(min(x0, x1) - along, min(y0, y1) - across, max(x0, x1) + along, max(y0, y1) + across), net))

    def square_via(self, x, y, net, virtual=False):
        """Via1 with a square Metal1 pad and Metal2 landing, as the grid draws it; virtual keeps the via and landing
        free for the block's router, the pad drawn."""
        rule = self.rules
        cut = rule["V1_a"]
        pad, landing = cut + 2 * rule["V1_c1"], cut + 2 * rule["M2_c1"]
        return [(M1, Shape(Rect.centred(x, y, pad, pad), net)),
                ("Via1", Shape(Rect.centred(x, y, cut, cut), net, virtual=virtual)),
                (M2, Shape(Rect.centred(x, y, landing, landing), net, virtual=virtual))]

    def access_band(self, x, net, low=0, high=None):
        """Metal2 kept clear on a pin's column from low to high (the whole cell by default), so that no in-cell
        Metal2 comes within the jumper clearance."""
        half = self.pin_clearance - self.rules["M2_b"]
        high = self.height if high is None else high
        return (M2, Shape(Rect(x - half, low, x + half, high), net, virtual=True))




def track_step(rule):
    """Half a Metal1 pitch, on the 5 nm grid."""
    step = (rule["M1_a"] + rule["M1_b"] + 1) // 2
    return step + -step % 5


def heights(channel):
    """The grid's heights: half a Metal1 pitch apart, counted from each contact row to the middle of the gap, so
    that either row keeps its full pitch to the wires next to it."""
    step = track_step(channel.rules)
    middle = (channel.n_row + channel.p_row) // 2
    lower = range(channel.n_row, middle + 1, step)
    upper = range(channel.p_row, middle, -step)
    return sorted({*lower, *upper})
