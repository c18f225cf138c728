"""Grid router for row cells on Metal1 (both directions) and Metal2 (vertical only).

Every wire, pad and cut is a rectangle checked against the kit's spacing rules as it is
placed, so that a route found is clean by construction. Nets are routed one at a time;
when one fails, the order is changed and all are routed again.
"""

import heapq
from dataclasses import dataclass, field

from .geometry import Rect

M1, M2 = "Metal1", "Metal2"
EDGE = "<edge>"
COSTS = {"m1_along": 1.0, "m1_across": 2.5, "m2": 1.2, "via": 4.0, "contact": 1.0}


class RouteError(RuntimeError):
    pass


@dataclass
class Terminal:
    net: str
    kind: str  # diffusion, gate, rail
    candidates: list  # grid nodes (column index, row index) where a contact may go
    key: tuple = ()
    placed: list = field(default_factory=list)
    reach: int = None  # a gate contact's poly runs from its pad to this y, the edge of its own device


@dataclass
class Shape:
    rect: Rect
    net: str
    wide: bool = False
    fixed: bool = False
    virtual: bool = False  # room kept free for the block's router; never drawn


class Board:
    """Shapes placed so far, by layer, with the spacing each layer needs, binned for quick look-up."""

    BIN = 1000

    def __init__(self, rules):
        self.rules = rules
        self.layers = {name: [] for name in ("Metal1", "Metal2", "Via1", "Cont", "GatPoly")}
        self.bins = {name: {} for name in self.layers}
        self.space = {"Metal1": rules["M1_b"], "Metal2": rules["M2_b"], "Via1": rules["V1_b"],
                      "Cont": rules["Cnt_b"], "GatPoly": rules["Gat_b"]}
        self.reach = max(rules["M1_e"], *self.space.values())

    def keys(self, rect, margin=0):
        low_x, high_x = (rect.x0 - margin) // self.BIN, (rect.x1 + margin) // self.BIN
        low_y, high_y = (rect.y0 - margin) // self.BIN, (rect.y1 + margin) // self.BIN
        return [(x, y) for x in range(low_x, high_x + 1) for y in range(low_y, high_y + 1)]

    def near(self, layer, rect):
        seen, found = set(), []
        bins = self.bins[layer]
        for key in self.keys(rect, self.reach):
            for shape in bins.get(key, ()):
                if id(shape) not in seen:
                    seen.add(id(shape))
                    found.append(shape)
        return found

    def clear(self, layer, rect, net):
        blocked, nets = self.conflicts([(layer, rect)], net)
        return not blocked and not nets

    def all_clear(self, shapes, net):
        return all(self.clear(layer, rect, net) for layer, rect, *_ in shapes)

    def conflicts(self, shapes, net):
        """(blocked, nets): blocked where a rail or the cell side is too near, else the nets in the way."""
        found = set()
        for layer, rect, *_ in shapes:
            for shape in self.near(layer, rect):
                gap = rect.distance(shape.rect)
                if shape.net != net:
                    if gap < (self.rules["M1_e"] if shape.wide else self.space[layer]):
                        if shape.wide or shape.fixed or shape.net == EDGE:
                            return True, found
                        found.add(shape.net)
                elif layer in ("Cont", "Via1") and 0 < gap < self.space[layer]:
                    return True, found
        return False, found

    def fix(self, net):
        """The net's shapes are never crossed from now on."""
        for shapes in self.layers.values():
            for shape in shapes:
                if shape.net == net:
                    shape.fixed = True

    def remove(self, net):
        """Every shape of a net but its rail and what is fixed."""
        for layer in self.layers:
            kept = [shape for shape in self.layers[layer] if shape.net != net or shape.wide or shape.fixed]
            self.layers[layer] = []
            self.bins[layer] = {}
            for shape in kept:
                self._insert(layer, shape)

    def _insert(self, layer, shape):
        self.layers[layer].append(shape)
        for key in self.keys(shape.rect):
            self.bins[layer].setdefault(key, []).append(shape)

    def add(self, layer, rect, net, wide=False, virtual=False):
        self._insert(layer, Shape(rect, net, wide, virtual=virtual))

    def add_all(self, shapes, net):
        for layer, rect, *virtual in shapes:
            self.add(layer, rect, net, virtual=bool(virtual and virtual[0]))


class Grid:
    def __init__(self, xs, ys, rules, rail_low, rail_high):
        self.xs, self.ys, self.rules = xs, ys, rules
        self.rail_low, self.rail_high = rail_low, rail_high  # y of the VSS and VDD rails
        half = rules["M1_a"] // 2
        self.m1_half, self.m2_half = half, rules["M2_a"] // 2

    def point(self, column, row):
        if row == -1:
            return self.xs[column], self.rail_low
        if row == len(self.ys):
            return self.xs[column], self.rail_high
        return self.xs[column], self.ys[row]

    def wire(self, layer, a, b):
        (xa, ya), (xb, yb) = self.point(*a), self.point(*b)
        half = self.m1_half if layer == M1 else self.m2_half
        return Rect(min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)

    def via(self, node):
        x, y = self.point(*node)
        rule = self.rules
        cut = rule["V1_a"]
        return [("Via1", Rect.centred(x, y, cut, cut)),
                (M1, Rect.centred(x, y, cut + 2 * rule["V1_c1"], cut + 2 * rule["V1_c"])),
                (M2, Rect.centred(x, y, max(cut + 2 * rule["M2_c"], rule["M2_a"]), cut + 2 * rule["M2_c1"]))]

    def contact(self, node, kind, reach=None):
        x, y = self.point(*node)
        rule = self.rules
        cut = rule["Cnt_a"]
        shapes = [("Cont", Rect.centred(x, y, cut, cut))]
        if kind == "gate":
            pad = cut + 2 * rule["Cnt_d"]
            shapes += [(M1, Rect.centred(x, y, cut + 2 * rule["M1_c1"], cut)), ("GatPoly", Rect.centred(x, y, pad, pad))]
            if reach is not None:
                half = rule["Gat_a"] // 2
                shapes.append(("GatPoly", Rect(x - half, min(y, reach), x + half, max(y, reach))))
        elif kind == "access":
            via = rule["V1_a"]
            landing = max(via + 2 * rule["M2_c"], rule["M2_a"])
            shapes = [(M1, Rect.centred(x, y, via + 2 * rule["V1_c1"], via + 2 * rule["V1_c"])),
                      ("Via1", Rect.centred(x, y, via, via), True),
                      (M2, Rect.centred(x, y, landing, via + 2 * rule["M2_c1"]), True)]
        else:
            shapes.append((M1, Rect.centred(x, y, cut, cut + 2 * rule["M1_c1"])))
        return shapes


class Router:
    def __init__(self, grid, board):
        self.grid, self.board = grid, board
        self.cuts = []  # (kind, node, net): contacts and vias
        self.nodes = {}  # net -> set of (layer, column, row) in its routed tree
        self.sites = {}  # net -> its terminals, so that a ripped net starts again
        self.history = {}  # grid node -> how often nets clashed there

    def moves(self, state):
        layer, column, row = state
        rows = len(self.grid.ys)
        if layer == M1:
            for step in (-1, 1):
                if 0 <= column + step < len(self.grid.xs) and 0 <= row < rows:
                    yield (M1, column + step, row), COSTS["m1_along"], "wire"
            for step in (-1, 1):
                if -1 <= row + step <= rows:
                    yield (M1, column, row + step), COSTS["m1_across"], "wire"
            if 0 <= row < rows:
                yield (M2, column, row), COSTS["via"], "via"
        else:
            for step in (-1, 1):
                if 0 <= row + step < rows:
                    yield (M2, column, row + step), COSTS["m2"], "wire"
            yield (M1, column, row), COSTS["via"], "via"

    def step_shapes(self, state, following, kind):
        if kind == "via":
            return self.grid.via(state[1:])
        return [(state[0], self.grid.wire(state[0], state[1:], following[1:]))]

    def rail_row(self, net, row):
        return (row == -1 and net == "VSS") or (row == len(self.grid.ys) and net == "VDD")

    def connect(self, net, terminals, weights=None):
        """Joins the terminals of one net into a tree. With weights (net -> price), it may cross other
        nets at that price, and the shapes then overlap until those nets are routed again. RouteError
        where no way exists, or only one through the rails or past the cell's sides."""
        pending = list(terminals)
        tree = self.nodes.setdefault(net, set())
        if not tree:
            start = pending.pop(0)
            if start.kind == "rail":
                tree.update((M1, column, row) for column, row in start.candidates)
            elif self.search(net, None, [start], weights) is None:
                raise RouteError(f"net {net}: no room for a contact on {start.key}")
        while pending:
            found = self.search(net, tree, pending, weights)
            if found is None:
                raise RouteError(f"net {net}: cannot reach {', '.join(str(t.key) for t in pending)}")
            pending.remove(found)

    def clashes(self):
        """Nets whose shapes break the spacing to another net's; the places where they do grow dearer."""
        found = set()
        for layer, shapes in self.board.layers.items():
            for shape in shapes:
                if shape.wide or shape.fixed or shape.net == EDGE:
                    continue
                blocked, nets = self.board.conflicts([(layer, shape.rect)], shape.net)
                if nets:
                    found |= nets | {shape.net}
                    self.mark(layer, shape.rect)
        return found - {EDGE}

    def mark(self, layer, rect):
        area = rect.grow(self.board.space.get(layer, 0))
        routing = layer if layer in (M1, M2) else M1
        for column, x in enumerate(self.grid.xs):
            if area.x0 <= x <= area.x1:
                for row, y in enumerate(self.grid.ys):
                    if area.y0 <= y <= area.y1:
                        key = (routing, column, row)
                        self.history[key] = self.history.get(key, 0.0) + 1.0

    def rip(self, net):
        self.board.remove(net)
        self.cuts = [cut for cut in self.cuts if cut[2] != net]
        self.nodes.pop(net, None)
        for terminal in self.sites.get(net, []):
            terminal.placed = []

    def search(self, net, tree, targets, weights=None):
        """Cheapest path from the tree to a contact on any target; a lone target (no tree) gets a contact only.
        With weights, other nets may be crossed at their price."""
        board, grid = self.board, self.grid
        soft = weights is not None

        def price(shapes):
            if not soft:
                return 0.0 if board.all_clear(shapes, net) else None
            blocked, nets = board.conflicts(shapes, net)
            if blocked:
                return None
            return sum(weights.get(other, 1.0) for other in nets)

        goal = {}
        for terminal in targets:
            for node in terminal.candidates:
                goal.setdefault(node, []).append(terminal)
        if tree is None:
            terminal = targets[0]
            options = []
            for node in sorted(terminal.candidates, key=lambda n: abs(n[1] - len(grid.ys) // 2)):
                extra = price(grid.contact(node, terminal.kind, terminal.reach))
                if extra is not None:
                    options.append((extra + self.history.get((M1, *node), 0.0), node))
            if not options:
                return None
            node = min(options, key=lambda option: option[0])[1]
            self.place_contact(net, terminal, node)
            return terminal
        queue, best, parent = [], {}, {}
        count = 0
        for state in sorted(tree):
            best[state] = 0.0
            heapq.heappush(queue, (0.0, count, state))
            count += 1
        finished = None
        while queue:
            cost, _, state = heapq.heappop(queue)
            if cost > best.get(state, float("inf")):
                continue
            if isinstance(state[0], str) and state[0] == "done":
                finished = state
                break
            layer, column, row = state
            if layer == M1 and (column, row) in goal:
                for terminal in goal[(column, row)]:
                    extra = price(grid.contact((column, row), terminal.kind, terminal.reach))
                    if extra is not None:
                        extra += self.history.get(state, 0.0) if soft else 0.0
                        done = ("done", id(terminal), (column, row))
                        total = cost + COSTS["contact"] + extra
                        if total < best.get(done, float("inf")):
                            best[done], parent[done] = total, (state, "contact", terminal)
                            heapq.heappush(queue, (total, count, done))
                            count += 1
            for following, weight, kind in self.moves(state):
                if following[2] in (-1, len(grid.ys)) and not self.rail_row(net, following[2]):
                    continue
                if following in tree:
                    continue
                if cost + weight >= best.get(following, float("inf")):
                    continue
                extra = price(self.step_shapes(state, following, kind))
                if extra is None:
                    continue
                total = cost + weight + extra + (self.history.get(following, 0.0) if soft else 0.0)
                if total >= best.get(following, float("inf")):
                    continue
                best[following], parent[following] = total, (state, kind, None)
                heapq.heappush(queue, (total, count, following))
                count += 1
        if finished is None:
            return None
        _, _, node = finished
        previous, _, terminal = parent[finished]
        state = previous
        path = []
        while state not in tree:
            path.append(state)
            state = parent[state][0]
        for state in path:
            before, kind, _ = parent[state]
            shapes = self.step_shapes(before, state, kind)
            board.add_all(shapes, net)
            if kind == "via":
                self.cuts.append(("via", state[1:], net))
            self.nodes[net].add(state)
        self.place_contact(net, terminal, node)
        return terminal

    def place_contact(self, net, terminal, node):
        shapes = self.grid.contact(node, terminal.kind, terminal.reach)
        self.board.add_all(shapes, net)
        if terminal.kind != "access":
            self.cuts.append((terminal.kind, node, net))
        terminal.placed.append(node)
        self.nodes.setdefault(net, set()).add((M1, *node))

    def extend(self, net, layer, start, step):
        """One grid step of wire from start in direction step (columns, rows), where the board allows."""
        state = (layer, *start)
        following = (layer, state[1] + step[0], state[2] + step[1])
        if not (0 <= following[1] < len(self.grid.xs) and 0 <= following[2] < len(self.grid.ys)):
            return False
        if following in self.nodes.get(net, ()):
            return False
        shapes = self.step_shapes(state, following, "wire")
        if not self.board.all_clear(shapes, net):
            return False
        self.board.add_all(shapes, net)
        self.nodes[net].add(following)
        return True
