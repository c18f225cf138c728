"""Channel router for row cells.

Every signal net gets one horizontal Metal1 trunk at a height chosen for it, with Metal1 branches down
from its PMOS contacts and up from its NMOS contacts, and its gate contacts sitting on the trunk. A net
with a PMOS and an NMOS contact in one column joins them with a vertical Metal2 jumper, so that the gap
stays open for the other trunks. The heights are found by a constraint search over every net at once.
"""

from dataclasses import dataclass, field
from itertools import product

from .geometry import Rect

M1, M2 = "Metal1", "Metal2"
EDGE = "<edge>"
NODES = 200_000  # search steps before a cell is given up


class RouteError(RuntimeError):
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
        probe = Shape(rect, net)
        return not any(self.too_close(layer, probe, shape) for shape in self.near(layer, rect))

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


def clash(board, first, second):
    """True where two shape lists of different nets break a spacing rule."""
    for layer, one in first:
        for other_layer, two in second:
            if layer == other_layer and board.too_close(layer, one, two):
                return True
    return False


@dataclass
class Terminal:
    net: str
    kind: str  # bottom, top or gate
    x: int
    column: int
    low: int = 0  # gate: where its contact may sit
    high: int = 0
    reach: int = None  # gate of a lone or split device: its poly runs from the pad to this y


@dataclass
class Candidate:
    """One route of a net, made of parts (trunk pieces, branches, contacts, vias) that other routes share."""
    net: str
    y: int
    parts: list  # (key, shapes)
    gates: list = field(default_factory=list)  # (column, y) of each gate contact

    @property
    def shapes(self):
        return [shape for _, shapes in self.parts for shape in shapes]

    @property
    def box(self):
        rects = [shape.rect for _, shape in self.shapes]
        if not rects:
            return None
        box = rects[0]
        for rect in rects[1:]:
            box = box.union(rect)
        return box


class Channel:
    """Shapes of one row cell's routing: contact rows at the strip edges, the tracks between them."""

    def __init__(self, rules, width, height, n_row, p_row, tracks, slot):
        self.rules, self.width, self.height, self.slot = rules, width, height, slot
        self.n_row, self.p_row = n_row, p_row  # rail-side contact rows
        self.tracks = tracks

    def m1(self, x0, y0, x1, y1, net):
        half = self.rules["M1_a"] // 2
        return (M1, Shape(Rect(min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half), net))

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

    def jumper(self, x, net):
        """Vertical Metal2 from the NMOS contact row to the PMOS contact row, a Via1 at each end."""
        half = self.rules["M2_a"] // 2
        landing = self.rules["V1_a"] // 2 + self.rules["M2_c1"]
        return [*self.via(x, self.n_row, net), *self.via(x, self.p_row, net),
                (M2, Shape(Rect(x - half, self.n_row - landing, x + half, self.p_row + landing), net))]

    def join(self, net, x, side, y):
        """A PMOS and an NMOS contact of one column joined as a part: a Metal2 jumper with a Metal1 branch
        from the side's contact row to the trunk at y, or with side None a Metal1 strap."""
        if side is None:
            return (net, "strap", x), [self.m1(x, self.n_row, x, self.p_row, net)]
        branch = [self.m1(x, side, x, y, net)] if y is not None else []
        return (net, "jumper", x, side, y), self.jumper(x, net) + branch

    def piece(self, net, layer, left, right, y):
        """A stretch of trunk as a part: Metal1, or a horizontal Metal2 hop with a Via1 at each end."""
        if layer == M1:
            return (net, M1, left, right, y), [self.m1(left, y, right, y, net)]
        half = self.rules["M2_a"] // 2
        landing = self.rules["V1_a"] // 2 + self.rules["M2_c1"]
        return (net, M2, left, right, y), [*self.via(left, y, net, upright=False), *self.via(right, y, net, upright=False),
                                           (M2, Shape(Rect(left - landing, y - half, right + landing, y + half), net))]

    def access_band(self, x, net):
        """Metal2 kept clear on a pin's column, so that no in-cell Metal2 comes within the jumper clearance."""
        half = self.rules["M2_clear"] - self.rules["M2_b"]
        return (M2, Shape(Rect(x - half, 0, x + half, self.height), net, virtual=True))


def candidates(channel, net, terminals, jumpers, port=False, pinned=None):
    """Every way to route one net: the trunk's height, which stretches of it hop on Metal2, and for each
    jumpered column the side its branch comes from. A pin's trunk may also run on past its contacts."""
    bottoms = [t for t in terminals if t.kind == "bottom" and t.x not in jumpers]
    tops = [t for t in terminals if t.kind == "top" and t.x not in jumpers]
    gates = [t for t in terminals if t.kind == "gate"]
    xs = sorted({t.x for t in terminals} | set(jumpers))
    if len(xs) == 1 and not gates and not port:
        return [Candidate(net, None, [channel.join(net, xs[0], side, None)]) for side in (channel.n_row, None)]
    found = []

    # a net of one strip may stay on its contact row, hopping over other nets' contacts on Metal2
    kinds = {t.kind for t in terminals}
    if not gates and not jumpers and not port and len(kinds) == 1 and pinned is None:
        row = channel.n_row if kinds == {"bottom"} else channel.p_row
        for layers in product((M1, M2), repeat=len(xs) - 1):
            parts = [channel.piece(net, layer, left, right, row) for left, right, layer in zip(xs, xs[1:], layers)]
            found.append(Candidate(net, row, parts))

    heights = [pinned] if pinned is not None else list(channel.tracks)
    reaches = [(0, 0)]
    if port:
        slot = channel.slot
        reaches += [(-2 * slot, 0), (-slot, 0), (0, slot), (0, 2 * slot)]
    for y, (left, right) in product(heights, reaches):
        ends = sorted({xs[0] + left, xs[-1] + right} | set(xs))
        if not (0 < ends[0] and ends[-1] < channel.width):
            continue
        parts = [((net, "branch", t.x, channel.n_row, y), [channel.m1(t.x, channel.n_row, t.x, y, net)]) for t in bottoms]
        parts += [((net, "branch", t.x, channel.p_row, y), [channel.m1(t.x, channel.p_row, t.x, y, net)]) for t in tops]

        # a gate whose contact cannot sit on the trunk gets it at the nearest height it may, on a stub
        contacts = []
        for gate in gates:
            height = min(max(y, gate.low), gate.high)
            shapes = channel.gate_contact(gate.x, height, net, gate.reach)
            if height != y:
                shapes.append(channel.m1(gate.x, y, gate.x, height, net))
            parts.append(((net, "gate", gate.x, height, y), shapes))
            contacts.append((gate.column, height))

        # a jumpered column is a Metal2 jumper with a branch from either end, or a Metal1 strap
        for sides in product((channel.n_row, channel.p_row, None), repeat=len(jumpers)):
            branches = [channel.join(net, x, side, y) for x, side in zip(jumpers, sides)]
            for layers in hops(ends, xs, channel.slot):
                trunk = [channel.piece(net, layer, a, b, y) for a, b, layer in zip(ends, ends[1:], layers)]
                found.append(Candidate(net, y, parts + branches + trunk, contacts))
    return found


def hops(ends, contacts, slot, most=2):
    """Layers of the trunk's stretches: Metal1, or a Metal2 hop of two slots or more between two of the net's
    own contacts, never two hops in a row, so that every hop has a Via1 at each end only."""
    found = []
    for layers in product((M1, M2), repeat=len(ends) - 1):
        chosen = [index for index, layer in enumerate(layers) if layer == M2]
        if len(chosen) > most or any(second == first + 1 for first, second in zip(chosen, chosen[1:])):
            continue
        if any(ends[index] not in contacts or ends[index + 1] not in contacts or ends[index + 1] - ends[index] < 2 * slot
               for index in chosen):
            continue
        found.append(layers)
    return found


def solve(board, options, limit=NODES):
    """One choice {net: Candidate} in which no two nets clash, by a search with forward checking that takes
    the net with the fewest options left first and, of its options, the one that rules out the fewest.
    RouteError names the net that ran out of room deepest in the search and the nets that took it."""
    nets = list(options)

    # parts first: each is checked against the board once and against other nets' parts once
    parts, blocked = {}, set()
    for net in nets:
        for option in options[net]:
            for key, shapes in option.parts:
                if key not in parts:
                    parts[key] = shapes
                    if not board.all_clear(shapes):
                        blocked.add(key)
    for net in nets:
        options[net] = [option for option in options[net] if not any(key in blocked for key, _ in option.parts)]
        if not options[net]:
            raise RouteError(f"net {net} has no route clear of the supplies, contacts and jumpers")

    every = [option for net in nets for option in options[net]]
    holders = {}
    for number, option in enumerate(every):
        for key, _ in option.parts:
            holders.setdefault(key, []).append(number)
    boxes, bins = {}, {}
    for key in holders:
        rects = [shape.rect for _, shape in parts[key]]
        box = rects[0]
        for rect in rects[1:]:
            box = box.union(rect)
        boxes[key] = box
        for cell in board.keys(box):
            bins.setdefault(cell, []).append(key)
    against = [set() for _ in every]
    for key, box in boxes.items():
        near = {other for cell in board.keys(box, board.reach) for other in bins.get(cell, ())}
        for other in near:
            if other[0] <= key[0] or box.distance(boxes[other]) >= board.reach:
                continue
            if clash(board, parts[key], parts[other]):
                for number in holders[key]:
                    against[number].update(holders[other])
                for number in holders[other]:
                    against[number].update(holders[key])

    start = {net: [] for net in nets}
    for number, option in enumerate(every):
        start[option.net].append(number)
    for net in nets:
        start[net].sort(key=lambda number: (len(against[number]), every[number].y or 0))
    steps, deepest = 0, (-1, None, ())

    def search(chosen, domains):
        nonlocal steps, deepest
        if len(chosen) == len(nets):
            return chosen
        net = min((net for net in nets if net not in chosen), key=lambda net: (len(domains[net]), nets.index(net)))
        for number in domains[net]:
            steps += 1
            if steps > limit:
                return None
            narrowed = {}
            for other in nets:
                if other in chosen or other == net:
                    continue
                narrowed[other] = [value for value in domains[other] if value not in against[number]]
                if not narrowed[other]:
                    if len(chosen) >= deepest[0]:
                        deepest = (len(chosen), other, (*chosen, net))
                    break
            else:
                found = search({**chosen, net: number}, narrowed)
                if found:
                    return found
        return None

    found = search({}, start)
    if found:
        return {net: every[number] for net, number in found.items()}
    _, starved, placed = deepest
    ending = f"no route found in {limit} search steps" if steps > limit else "no route found"
    raise RouteError(f"{ending}; net {starved} ran out of room beside {', '.join(placed)}")


def access(board, channel, option, band=False):
    """A spot on a pin's Metal1 where the block's router can drop a Via1, clear of what the board holds:
    the pad to draw, and the via and its Metal2 landing to keep free. With band, no Metal2 of the cell
    may come within the jumper clearance of the spot's column. None where the pin has no such spot."""
    net = option.net
    keep = f"<access {net}>"
    step = channel.rules["M1_a"] // 2 + 5
    points = []
    for layer, shape in option.shapes:
        if layer != M1:
            continue
        rect = shape.rect
        if rect.width >= rect.height:
            y = (rect.y0 + rect.y1) // 2
            points += [(0, x, y) for x in range(rect.x0 + rect.height // 2, rect.x1 - rect.height // 2 + 1, step)]
        else:
            x = (rect.x0 + rect.x1) // 2
            points += [(1, x, y) for y in range(rect.y0 + rect.width // 2, rect.y1 - rect.width // 2 + 1, step)]
    middle = (option.box.x0 + option.box.x1) // 2

    # trunk before branches, its far ends first
    for vertical, x, y in sorted(set(points), key=lambda point: (point[0], -abs(point[1] - middle), point)):
        for upright in (bool(vertical), not vertical):
            pad, cut, landing = channel.via(x, y, net, upright, virtual=True)
            shapes = [(M1, Shape(pad[1].rect, net)), cut, (M2, Shape(landing[1].rect, keep, virtual=True))]
            if band:
                shapes.append(channel.access_band(x, keep))
            if board.all_clear(shapes):
                return shapes
    return None
